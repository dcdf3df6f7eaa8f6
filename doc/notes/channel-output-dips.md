# Channel bench: output dips every 0.65 ms

## Failure
The channel bench (whole channel with its logic, 20 µV tone at 100 Hz, high gain) read 38.94 dB at tt once the servo's first stage was biased inside the operating point (build/tt12, servo with MVD and MKT at 55 nA). With the earlier servo, whose first stage had not settled, it read 39.52 dB.

## What the run shows
The chopper-period means of the differential output climb slowly from 0.1 mV to 1.9 mV over the first 2 ms after reset release, then drop by 1.3 mV within about 50 µs at 2.22 ms and again at 2.88 ms, each time recovering over about 0.2 ms. A drop of 1.3 mV at the output is 13 µV at the input, against the 20 µV tone, so the fit over 1 to 4 ms loses about 1 dB, and over 2 to 4 ms it is meaningless (51 dB). The cmrr_hg runs (no logic, servo started at its searched value) show no such steps: their largest change of the period means, apart from the tone switch, is 0.27 mV.

## Cause
The range control glitches. A copy of the tt channel deck that saves the servo's internal nodes (build/dips, 4 ms) shows every servo node flat to 0.1 mV across the dips, so the servo is not the source. A second copy that saves the logic's outputs and the OTA's nodes (run to 2.35 ms) shows hg_q falling to 0 V and hg_qn rising to vdd at the ph1 fall at 2237.45 µs, and both returning at the next ph1 rise at 2250.05 µs. For that half period the low-gain feedback units are switched in, and the output drops by 1.1 mV over the next 12 µs and recovers over 0.2 ms. hg is tied to vdd, so the second range flop (lg_sync[1]) changed state on the falling clock edge with a data input that never changed. That cannot happen in the real flop, whose slave latch holds on that edge, so we take it for a numerical error of the transient solution at the clock edge.

The logic alone, with the same clock, supply and options and 0.5 pF on each chopper drive, runs 3 ms without a glitch (build/dips/logic.sp). Two changes to the clock in the full deck made it worse: 20 ns edges gave the glitch at 75 µs and stopped with "timestep too small" at 212 µs, and 1 kΩ in series with ph1 and ph2 lost the operating point.

## Status
Open. With the chopper, the capacitor array and the OTA simulated from their extracted layouts, the channel bench reads 39.40 dB at tt and 39.45 dB at fast_hot, close to gain_hg's 39.34 dB, so its fit saw no dip of the earlier size. That run saved no logic node, so whether the flop glitched is not known, and nothing was changed that would explain a difference; the glitch is listed in signoff/pending (range_glitch) until a run shows it gone for a reason. At slow_cold the channel with its logic finds no operating point.
