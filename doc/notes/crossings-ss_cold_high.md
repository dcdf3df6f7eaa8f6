# Crossings: no held operating point at ss, 1.3 V, 0 °C

## What failed
At the crossing ss_cold_high (ss transistors, 1.3 V, 0 °C, res, cap and hbt at wcs) every bench with the choppers held gave no value. The runs are in build/crossings/ss_cold_high/spec, from the channel's schematic with the chopper extracted.

| bench | rows left without a value | first error |
|---|---|---|
| ac_hg | bw_hg, noise_hg, servo_noise_counted | Transient op failed, timestep too small |
| ac_lg | bw_lg, noise_lg | Transient op failed, timestep too small |
| stability, hg = 0 and 1 | loop_pm, cmfb_pm, servo_pm | Transient op failed, timestep too small |

In each of these runs, for every analysis, dynamic gmin stepping, true gmin stepping and source stepping failed in turn, and then the transient operating point stopped. After that every node inside the channel reads nan. The chopper, servo_leak, startup and startup_held benches met their limits at this corner.

## Cause
The logs do not name a node or a device. The rppd and rhigh vmax warnings from the servo and the bias also appear in the passing ss_hot_low runs, so they do not explain it. Across the crossings the failure follows the slow transistors and the temperature, not the supply or the passives:

| corner | how the held operating point was found |
|---|---|
| ss, 0 °C, 1.3 V (this one) | never: source stepping failed in all 10 attempts |
| ss, 27 °C, 1.2 V, passives at bcs | once in each ac bench by source stepping, failed in the other 8 attempts |
| ss, 70 °C, 1.1 V | by source stepping, every time |
| ff, 27 °C and 70 °C | by dynamic gmin stepping, every time |

This is the same stop as the one at slow_cold that the pending list already holds for bw_hg, bw_lg, noise_hg, servo_noise_counted and the three phase margins.

## Fix
Not mended here. The held benches need an operating point that converges at ss below 70 °C before these rows can be judged at the cold crossings.
