# Operating point of the channel benches

## What failed
The first channel benches stopped at t = 0 with "Transient op failed, timestep too small". Cin, Cfb and Chp leave the OTA and the servo integrator without a DC loop, so the operating point had no defined differential state. With 1e15 H inductors closing a DC loop, the true operating point converged at tt, but the first transient step then failed: the inductors' branch equations (L/dt near 1e24) are too stiff for the transient solver.

At slow_cold, and at fast_hot in the low-gain stability run, the true operating point does not converge even with the DC loops closed. gmin and source stepping both fail. The pseudo-transient fallback cannot help the .ac and .noise benches, because the inductors are open over its 10 us. Replacing the channel's bias block by ideal current sources makes the operating point converge, and the bias block alone converges too, so the trouble lies between the bias block's current outputs and the blocks they feed. A DC start-up branch, nodesets on the bias and reference nodes, a larger gmin and a longer pseudo-transient were tried and did not help.

The pseudo-transient fallback itself runs for only 10 us by default. At slow_cold it stopped with the bias block's vcm_in and vcm_out still settling (nanoampere currents on picofarads), and the OTA's inputs, which now sit behind 0.5 TOhm pseudo-resistors, kept the wrong level for the whole run: in the low-gain range both outputs fell to 60 mV and the 1 kHz gain read 0.95 dB.

## Fix
- Transient benches close the DC loops with bench-only switches (1 kOhm) that open 1 ns into the run (`benches/lib/oploop_core.inc`, `oploop_channel.inc`), and lengthen the pseudo-transient to 2 ms (`optran 1 1 1 1u 2m 0`), so the reference nodes have settled where the true operating point fails.
- The .ac, .noise and stability benches keep 1e18 H inductors (`dcloop_core.inc`, `servo_dc.inc`), which are exact shorts at DC and open above a millihertz.
- The held-chopper benches at slow_cold, and the low-gain stability run at fast_hot, measured nothing until their start became two passes, a first that settles the circuit's own operating point and a second that seeds Newton with it (held-op-slow-cold.md).
