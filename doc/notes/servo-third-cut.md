# Servo noise share: third attempt

## Failure
The servo's share of the high-gain input noise (the project's row servo_noise, at most 0.45 µVrms at every corner) reads 0.462 µVrms at tt and 0.573 at fast_hot on the drawn core (clean-clone CI run of 75e86f6, bench ac_hg). Two cuts are recorded in servo-flicker-noise.md and servo-second-cut.md.

## What we tried
Split by device on the same runs (noise_groups.py's integration, servo devices only):

| group | tt (µVrms) | fast_hot (µVrms) |
|---|---|---|
| input pair XM1P, XM1N (hv NMOS 1000/20 µm) | 0.340 | 0.349 |
| pseudo-resistor chains MRA*, MRB* (24 hv PMOS) | 0.260 | 0.321 |
| loads XM2xa, XM2xb (hv PMOS 160/160 µm) | 0.163 | 0.159 |
| class-AB drive copies MPIw*, MCIw*, MCSw* | 0.052 | 0.252 |
| total | 0.462 | 0.573 |

We then edited the servo's sizes in copies of those two ac_hg run folders (their cells.spice, schematic servo) and reran each deck with ngspice as it stood:

| variant | tt | fast_hot |
|---|---|---|
| as drawn | 0.462 | 0.573 |
| tail current doubled (XMNT 56 units) | 0.423 | 1.453 |
| tail doubled, drive copies at four times their area | 0.420 | 0.994 |
| tail doubled, loads at L 80 µm | 0.434 | 0.591 |
| tail doubled, loads at L 80 µm, drive copies at four times their area | 0.432 | 0.528 |

With the tail doubled, the loads leave saturation at fast_hot unless their W/L doubles too, and the first stage's gain collapses. The best variant meets the row at tt but not at fast_hot, and costs about 1.8 µW, which leaves 0.3 µW of the 20 µW power limit at tt.

## Cause
Two parts of the share do not move with current. The pseudo-resistor chains give 0.32 µVrms at fast_hot: that is the noise of the integrator's conductance G itself, and G is fixed by f_HP = (Chp/Cfb)·G/(2π·C_int) with C_int already at 100 pF of MIM a side. The input pair is flicker-bound at fast_hot (doubling its current took it from 0.349 to 0.320 µVrms) with 20,000 µm² of gate a device. Together they hold 0.45 µVrms at fast_hot before any other device counts.

## Status
Not taken: the best variant still misses at fast_hot, and the power margin it leaves is too thin. After three attempts the row stays in signoff/pending as unmet, with the drawn design's 0.462 (tt) and 0.573 µVrms (fast_hot). Meeting it needs a larger C_int with a larger G (area), or an input pair with less flicker per area; neither fits the present area estimate.
