# OTA input node: gate leakage and the pseudo-resistors

## What failed

The first two cuts used a thin-oxide input pair (sg13_lv_pmos, W 160 µm, L 2 µm). Each gate leaked 41 pA at tt, 17 pA at slow_cold and 108 pA at fast_hot into vip and vin. The pseudo-resistors that set the input DC level had to carry that current, so they were anti-parallel diode-connected lv PMOS of only 0.74, 1.15 and 0.05 GΩ at the three corners.

With about 15 pF on the input node, that put the pseudo-resistor corner at 14 Hz (tt) to about 200 Hz (fast_hot). The high-gain noise estimate is a .noise run with the choppers held, and below that corner the held circuit loses its feedback through Cfb. The noise of every device after the demodulator then reached the output almost unfiltered. In the held bench the cascode and booster group rose to 2.9 µV/√Hz at 1 Hz, about ten times its own flicker, and the estimate was no longer valid.

## Fix

- The input pair is now thick oxide (sg13_hv_pmos, W 640 µm, L 1 µm, 4.5 µA a side). The kit's hv model has no gate current. Its Vsg is 0.54 V at tt and 0.64 V at slow_cold, so vcm_in was moved down to about 0.16 to 0.36 V (see the bias note on vcm_in) to keep the tail in saturation at 1.1 V.
- Each pseudo-resistor is a chain of six hv NMOS (W 0.3 µm, L 40 µm) from vcm_in to the input, biased in weak inversion. Their common gate comes from a replica diode (hv NMOS, W 120 µm, L 2 µm, about 2 nA) whose source sits on vcm_in, so the chain's current density follows the replica's at every corner and the threshold spread cancels.

We first tried the replica with its source on vss. That variant needs no current from vcm_in, but its resistance then depends exponentially on vcm_in and on temperature, and a four-device chain spread from 0.4 TΩ to 12 TΩ over the corners. Referred to vcm_in the same chain stayed within 0.19 to 0.25 TΩ.

## Results

Schematic, OTA with CMFB, inputs held at vcm_in (prres deck):

| corner | pseudo-resistor at Vds 0 | net leakage out of vip | corner with 15 pF |
|---|---|---|---|
| tt | 497 GΩ | 0.31 fA | 0.02 Hz |
| slow_cold | 778 GΩ | 0.08 fA | 0.014 Hz |
| fast_hot | 295 GΩ | 2.3 fA | 0.036 Hz |

The leakage is junction current of the chain's end device, so vip sits within 1 mV of vcm_in. In the held high-gain bench (noise_held deck) the closed-loop gain is 40.0 dB at 1 Hz and 40.2 dB at 0.1 Hz, and the tops, cascodes and boosters stay flicker-like down to 1 Hz at tt, slow_cold and fast_hot (the ratio of their density at 1 Hz to that at 10 Hz is 2.86 to 2.91, against 3.16 for pure 1/f).

Note that the chain's own noise is large at baseband in the held bench (several µVrms over 1 Hz to 200 Hz), because 4kT/R is shaped by the input capacitance. The chain is ahead of the demodulator, so the specification's estimate takes it at 40 kHz, where it adds under 1 nV/√Hz.
