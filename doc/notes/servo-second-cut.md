# Servo: second cut (vmid reference, legal MIM, lower f_HP)

The servo keeps its Miller integrator, hv NMOS first stage and class-AB output. The second cut changes what the second design review asked of it:
- The output common-mode pair (MC2) compares the sensed output CM with vmid (vdd/2) instead of vcm_out. The port list is `servo vdd vss rst outp outn hpp hpn vcm_out vmid ib`. The input followers and the reset middle node still read vcm_out, because the servo's inputs sit at the OTA's output level.
- C_int is 12 MIM units of 74.5 µm square a side (100 pF), and Cres is 11 such units a side (92 pF at cap_typ, about 82 pF at cap_bcs). Every unit is its own instance and meets the 75 µm MIM limit. Cres stays MIM, because an lv MOS capacitor of this size draws microamperes of gate current at fast_hot (see cap_out-mos-capacitor.md).
- The replica diodes that bias the pseudo-resistor gates (MDGp, MDGn, MDGr) are W 96 µm instead of 60 µm. The chain's saturation current, and with it G, falls by about 1.6, so f_HP = (Chp/Cfb)·G/(2π·C_int) comes to about 0.25 Hz with Chp at 40 Cu.
- Chp is 40 Cu a side in cap_array (80 units), with 110 dummies (the ring of 76 and 34 fill units in the 18 by 18 core).

The first-stage current is unchanged (tail 28 units, about 1.5 µA).

## Results
Schematic runs in build/servo/ with a copy of the channel. The copy has the new servo ports, and a bench B source drives vmid at v(vdd)/2 because the bias block has no vmid output yet. The bench aids hold hpp, hpn at vmid and the integrating nodes at the reference follower level, each through an unloaded B-source copy.

| figure | bench | tt | slow_cold | fast_hot | limit |
|---|---|---|---|---|---|
| noise_servo_uvrms | ac_hg | 0.457 | not measured (operating point) | 0.607 | 0.45 |
| noise_uvrms | ac_hg | 0.747 | not measured (operating point) | 0.898 | 1.0 |
| leak_fa | servo_leak | 20.6 | 27.3 | 60.5 | 100 |
| vg_step_mv, servo_margin_mv at vos = -0.3 V | servo_hg | 9.06, 71 | not run | not run | 30, 25 |
| servo_ugf_hz (f_HP), servo_pm_deg | stability, hg = 1 | 0.270 Hz, 90.0° | not run | not run | 60° |

The last CI run measured the servo's share at 0.62 µVrms at tt and 0.82 at fast_hot, so the share fell by about a quarter, but it still misses 0.45 µVrms at tt (by 1.5%) and at fast_hot (by 35%).

## Open
- Servo share of the noise at fast_hot. In the servo-alone noise run (integrating nodes and outputs held by 1e18 H, 4 pF loads) the hv input pair gives 0.64 µVrms a device at hpp - hpn at fast_hot, flicker and white in about equal parts, and its induced gate noise is about a third of its white power. The hv loads give 0.31 µVrms each and the lv PMOS copies that drive the output sinks (MPIwa, MPIwb) give 0.28 each, because the first-stage gain is low there. The next step is more tail current (the power limit leaves about 1 µA), with wider loads so that they stay saturated at fast_hot.
- servo_hg does not finish yet. See servo-offset-bench-timestep.md.
- The held-chopper benches still find no operating point at slow_cold; part of the cause is in the servo's output common-mode loop (see held-op-slow-cold.md).
