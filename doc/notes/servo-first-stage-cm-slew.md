# Servo first stage: common-mode loop too slow to settle in the operating point

## Failure
cmrr_hg at tt, mismatch samples 1 and 2 (`signoff sim signoff/phachop.toml cmrr_hg --corner tt --samples 2`): the output started 0.4 V off, drifted for 1 ms, then flipped to the other rail (+0.87 to −0.81 V in sample 1, −0.71 to +0.66 V in sample 2) and stayed there. The servo search read the same output mean in both of its runs (0.586 V in sample 1), so it did not move the servo start at all; cmrr_db read 104.5 and 129.6 dB on a railed output.

## Cause
Printed from a 2 µs run after the operating point, the servo's first stage was off: xa = xb = tail = 0.011 V at tt, with and without mismatch. The two loads (sg13_hv_pmos 160/160, about 120 pF of gate together) sourced 0.12 µA each against 0.67 µA that the pair wanted. Their gate vbl is pulled down by MVD alone, 27 nA, so it slews at about 0.2 mV/µs, and the 2 ms pseudo-transient of the operating point ended before the loads caught up. The stage woke about 1.1 ms into the run and the integrator, released far from its settled state, slammed the output across.

## Fix
MVD and MKT (the first-stage CM sense tail that MVD is centred against) are each twice as wide, 55 nA each, so the loads' gate slews at about 0.45 mV/µs and the stage is biased well inside the 2 ms pseudo-transient of the operating point.

We first made both four times wider (0.1 µA). On the sample 1 deck the stage was then up from the first point (xa 0.88 V, vbl 0.34 V, sump and sumn within 1 mV of each other and of l1r's 0.823 V, no ringing on xa after 0.2 ms), but every bench with the logic lost its operating point at tt: the pseudo-transient stopped with "timestep too small" in power, channel and modes, and changing its step (1 µs, 100 ns), its supply ramp (10 µs, 100 µs), chgtol or the way the servo outputs are held did not help. With the factor of two the power deck's operating point is found again.
