# Channel bench: output dips every 0.65 ms

## Failure
The channel bench (whole channel with its logic, 20 µV tone at 100 Hz, high gain) read 38.94 dB at tt once the servo's first stage was biased inside the operating point (build/tt12, servo with MVD and MKT at 55 nA). With the earlier servo, whose first stage had not settled, it read 39.52 dB.

## What the run shows
The chopper-period means of the differential output climb slowly from 0.1 mV to 1.9 mV over the first 2 ms after reset release, then drop by 1.3 mV within about 50 µs at 2.22 ms and again at 2.88 ms, each time recovering over about 0.2 ms. A drop of 1.3 mV at the output is 13 µV at the input, against the 20 µV tone, so the fit over 1 to 4 ms loses about 1 dB, and over 2 to 4 ms it is meaningless (51 dB). The cmrr_hg runs (no logic, servo started at its searched value) show no such steps: their largest change of the period means, apart from the tone switch, is 0.27 mV.

## Cause
Not found. The period and the slow recovery point to a relaxation in one of the servo's internal loops (the first-stage common-mode loop through vbl, or the output common-mode loop through cms), which the channel bench reaches because its servo starts from reset rather than from a searched value.

## Status
Open. The row function is listed in signoff/pending with this figure.
