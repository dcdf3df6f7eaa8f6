# Servo bench run time

## Failure
With the gains taken from the difference of two runs (a run without the tone and one with it, at vos and at zero offset), servo_hg took 13.1 minutes at slow_cold and vos = +0.3 V (build/servo_work/sc_p3_a), over the 10 minutes that a run may take.

## Cause
The deck switched the tone, the offset and the servo start with alterparam and reset. Every alterparam makes ngspice read the netlist again, the kit's model libraries included, and each read took about 150 s. A copy of the deck with rusage after each analysis (build/servo_work/prof_a) spent 184 s in its analyses and 335 s in all, and three such reads were most of the 13 minutes. Each later start also repeated the Newton, gmin and source-stepping passes that fail on this circuit before the pseudo-transient that succeeds.

## Fix
- The tone is a B-source scaled by the bench source toneon, the offset is vsig's DC value, and the servo's hold level comes from the source vhpset, so alter moves each of them without a new read. The bench therefore carries its own copy of the core benches' operating-point aids, with the hold read from vhpset.
- After the first operating point the deck sets `optran 0 0 0 1u 2m 0`, so the later starts run the pseudo-transient alone from the last solution. On a copy (build/servo_work/prof_g) that took each start from about 25 s to 17 s with the same node voltages to 5 µV. The first start still needs the stepping passes: without them (`optran 1 0 0`) its pseudo-transient stops with "timestep too small" (build/servo_work/prof_b). The later starts need the Newton pass left out: with it (`optran 1 0 0` after the first start) the second start stops the same way (prof_h).
- At slow_cold with vos = ±0.2 V the swing copy's DC sweep failed Newton's 50 iterations at point after point, and each failure fell back to the whole channel's 2 ms pseudo-transient: both runs were still in the sweep after 14 minutes, with 22 and 36 fallbacks. With 500 iterations a point (option itl2) the same sweep at vos = −0.2 V needs two pseudo-transients and takes 132 s (build/servo_work/prof_j), or one and 96 s with 5 mV steps (prof_k). The 5 mV steps were dropped, because one such run at vos = −0.3 V stopped in a fallback's pseudo-transient, and a run with no swing gives no figures at all.
- Raising gmin to 1e-12 for the sweep alone made every start converge (slow_cold runs of 5.2 to 6.2 minutes in the sweep outside CI), but it moves the copy's sense nodes at slow_cold, and the swing read 0.19 to 0.85 V instead of 0.10 to 1.0 V. It was taken out again, so the sweep's fallbacks remain the bench's weak point.
- Moved to the end of the deck, so that its first point starts from the last run's solution with the pseudo-transient alone, the sweep's start stopped with "timestep too small" in all four slow_cold runs at ±0.2 and ±0.3 V. It stays first.
- The search runs 0.3 ms and each measured run 0.7 ms, with the bare fit over 0.3 to 0.7 ms. The gain shift moves by less than 0.03 dB between fit windows of 0.2 to 0.7, 0.3 to 0.5 and 0.4 to 0.7 ms (build/servo_work/b2_sc_m, b2_fh_p).

## The swing in a deck of its own
The sweep's fallbacks were the channel's, not the copy's, so the copy now runs alone. servo_hg is a command bench (scripts/servo_hg.py) that runs two decks behind signoff's header and cells at the same corner: benches/servo_swing.sp, the unloaded servo on its own bias block with the same sweep and measures, and benches/servo_hg.sp, the channel without the copy. The script fits the gains with scripts/sine_fit.py and takes the margin from both decks' figures. Every run fails on an ngspice error line, a stopped transient or an unreadable figure, and a figure that is not measured is not printed.

| corner | vos (V) | swing (V) | margin (mV) | gain shift (dB) | vg_step (mV) | run time (s) | swing deck (s) |
|---|---|---|---|---|---|---|---|
| slow_cold | +0.3 | 0.097 to 0.997 | 65.4 | 0.045 | 11.5 | 258 | 19 |
| slow_cold | −0.3 | 0.097 to 0.997 | 65.4 | 0.142 | 11.6 | 216 | 24 |
| tt | +0.3 | 0.108 to 1.082 | 111.7 | 0.025 | 10.7 | 256 | 10 |
| tt | −0.3 | 0.108 to 1.082 | 111.7 | 0.023 | 10.7 | 257 | 9 |
| fast_hot | +0.3 | 0.135 to 1.147 | 128.3 | 0.054 | 8.7 | 136 | 2 |
| fast_hot | −0.3 | 0.135 to 1.147 | 128.3 | 0.005 | 8.7 | 132 | 2 |

Runs build/coord/shg_sc_p and build/coord/shg6_* (extracted chopper, capacitor array and finger-merged OTA, the rest from schematics), up to eight simulations sharing the machine. The swing deck needs no fallback at any corner, and the six runs take 1,255 s against 2,198 s in the last clean-clone CI run with the copy in the channel's deck.
