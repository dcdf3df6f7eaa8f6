# Drawn OTA: baseband noise above the schematic's

## Failure

With the drawn OTA in the channel, the held-chopper noise bench ac_hg read 0.887 µVrms over 1 to 200 Hz at tt, where the schematic OTA reads 0.749 µVrms. At fast_hot it read 0.978 µVrms against 0.877, close to the limit of 1.0. The excess came from the cascodes and boosters (0.452 against 0.256 µVrms at tt), the tops (0.346 against 0.173) and the pseudo-resistor chains (0.053 against 0.004). Gain and bandwidth agreed within 0.04 dB and 1%.

## Cause

The layout drew the sinks and the tops with fewer, wider fingers than the schematic's ng. LVS passed, because it compares the total W of merged fingers. The kit's models depend on the width of each finger.

| device | schematic | drawn |
|---|---|---|
| Msink_a, Msink_b | 16 fingers of 1.34 µm | 4 fingers of 5.38 µm |
| Msink_cma, Msink_cmb | 8 fingers of 2.04 µm | 4 fingers of 4.08 µm |
| Mtop_p, Mtop_n | 6 fingers of 9 µm | 2 fingers of 27 µm |
| Mpr_rep | 40 fingers of 3 µm | 24 fingers of 5 µm |

At the same vbn the wide sink fingers carried 4.11 µA a side instead of 3.30 µA, and the tops gave 0.44 µA instead of 0.47 µA. The CMFB had to take the surplus off the common-mode sinks, which fell from 1.74 to 0.91 µA. Its sense pairs do that only far from balance, and the outputs sat 159 mV below vcm_out at tt.

The held bench closes its DC loop from the outputs to the inputs as vcm_in + out - vcm_out, so the same error took vip and vin down from 0.26 to 0.10 V, 160 mV below vcm_in. The pseudo-resistor chains then carried current, and the conductance of their end device rose from 12 pS to 3.9 nS. Below the corner that this makes with the input capacitance, the held circuit loses its feedback through Cfb (`ota-gate-leakage.md`). The noise of every device after the demodulator then reaches the output almost unfiltered. The output noise density of each top was 7.6 times the schematic's at 1 Hz, 1.2 times at 10 Hz and the same at 100 Hz.

The OTA's own bench did not show the fault. Its ideal stand-in for the CMFB has no limit on its range, and the output common mode sat within 1.1 mV of its target there.

We set the schematic's ng to the layout's finger counts and ran ac_hg at tt on each copy. These runs are build/ota_fix/exp/NAME, copies of the signoff deck of build/held5_tt (chopper drawn, all other blocks from their schematics) run with ngspice and the kit's start-up file. Figures in µVrms:

| schematic OTA with | run | total | cascodes | tops | pseudo |
|---|---|---|---|---|---|
| its own fingers | sch0 | 0.749 | 0.256 | 0.173 | 0.004 |
| Msink_a, Msink_b at 4 fingers | sch_sinka | 0.772 | 0.301 | 0.204 | 0.033 |
| all four sinks at 4 fingers | sch_sinks | 0.861 | 0.422 | 0.314 | 0.049 |
| Mtop at 2 fingers | sch_tops | 0.747 | 0.254 | 0.166 | 0.004 |
| Mpr_rep at 24 fingers | sch_rep | 0.749 | 0.256 | 0.173 | 0.004 |
| sinks and tops | sch_sinks_tops | 0.893 | 0.467 | 0.339 | 0.053 |
| sinks, tops and Mpr_rep | sch_all | 0.892 | 0.465 | 0.338 | 0.053 |
| the extracted layout | ext0 | 0.887 | 0.452 | 0.346 | 0.053 |

The finger widths explain the whole difference, and the wiring capacitance plays no measurable part. The sinks do most of it. The tops matter only once the sinks have moved the operating point, and Mpr_rep's finger width changes nothing.

## Fix

Every device is now drawn at the schematic's finger width. A device with long fingers is spread over rows of equal strips, as the tail already was.

- Msink_a and Msink_b are 16 fingers of 1.34 µm each in four rows, and Msink_cma and Msink_cmb 8 fingers of 2.04 µm each in two rows. Each row holds A A B B B B A A or its mirror image between two dummies, alternating from row to row.
- Mtop_p and Mtop_n are 6 fingers of 9 µm each, one of each in six rows, swapping sides from row to row.
- Mpr_rep is 40 fingers of 3 µm.

Magic draws the sinks' 1.34375 and 2.0375 µm fingers on its 10 nm grid as 1.34 and 2.04 µm, so the sinks come out 0.3% narrow and 0.1% wide in total. The block grew from 268.7 by 306.6 µm (82,366 µm²) to 268.7 by 380.4 µm (102,199 µm²). `signoff run signoff/ota.toml -j 2 --out build/ota_fix/signoff_ota` ended in SIGNOFF PASS.

## Results

ac_hg with the chopper drawn and the other blocks from their schematics, as in the comparison above. Configurations build/ota_fix/phachop_chop_sch.toml (schematic OTA), phachop_chop_old.toml (previous layout) and phachop_chop_ota.toml (this layout), runs build/ota_fix/chop_sch_ac_hg, chop_old_ac_hg and chop_ota_ac_hg. Figures in µVrms over 1 to 200 Hz:

| group | tt, schematic | tt, previous layout | tt, this layout | fast_hot, schematic | fast_hot, previous layout | fast_hot, this layout |
|---|---|---|---|---|---|---|
| cascodes | 0.256 | 0.452 | 0.213 | 0.381 | 0.559 | 0.330 |
| tops | 0.173 | 0.346 | 0.172 | 0.180 | 0.250 | 0.179 |
| pseudo | 0.004 | 0.053 | 0.004 | 0.009 | 0.046 | 0.008 |
| pair | 0.390 | 0.387 | 0.388 | 0.405 | 0.401 | 0.402 |
| sinks | 0.292 | 0.285 | 0.291 | 0.295 | 0.291 | 0.294 |
| servo | 0.461 | 0.461 | 0.462 | 0.572 | 0.568 | 0.573 |
| noise_hg | 0.749 | 0.887 | 0.734 | 0.877 | 0.978 | 0.853 |

At tt the sinks now carry 3.29 µA and the common-mode sinks 1.75 µA a side, the outputs sit 1.2 mV above vcm_out, and vip sits within 2 mV of vcm_in.

The layout now reads less cascode noise than the schematic. A copy of the schematic run with pre_layout=0 on every OTA device read 0.196 µVrms for the cascodes and 0.725 µVrms in total (exp/sch_prelayout0). The kit's pre-layout allowance on overlap and charge length, which the extracted devices do not get, accounts for most of the difference.

With signoff/phachop.toml as it now stands (chopper, cap_array and OTA drawn), this layout reads 0.745 µVrms at tt and 0.866 at fast_hot (build/ota_fix/ota_ac_hg). The schematic OTA with the drawn cap_array read 0.760 at tt (build/ota_fix/sch_ac_hg). At fast_hot its held start failed with "Transient op failed, timestep too small", so that configuration has no schematic figure at fast_hot.
