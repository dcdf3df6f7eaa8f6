# Crossings: held operating point lost at ss, 1.2 V, 27 °C with fast passives

## What failed
At the crossing ss_bcs (ss transistors, 1.2 V, 27 °C, res, cap and hbt at bcs) every bench with the choppers held gave no value. The runs are in build/crossings/ss_bcs/spec, from the channel's schematic with the chopper extracted.

| bench | rows left without a value | first error |
|---|---|---|
| ac_hg | bw_hg, noise_hg, servo_noise_counted | Transient op failed, timestep too small, in the .ac operating point |
| ac_lg | bw_lg, noise_lg | Transient op failed, timestep too small, in the .noise operating point |
| stability, hg = 0 and 1 | loop_pm, cmfb_pm, servo_pm | Transient op failed, timestep too small |

Gmin stepping failed in every attempt. Source stepping found the operating point once in each ac bench and failed in the other attempts, and the transient operating point that followed each failure stopped. ac_lg printed 26.01 dB and 23.1 kHz from its .ac run before its .noise run failed, but signoff voids a run on any ngspice error, so the table holds no value for it. The chopper, servo_leak, startup and startup_held benches met their limits at this corner.

## Cause
The logs do not name a node or a device. The same circuit converges by source stepping at ss and 70 °C, and never at ss and 0 °C, so at 27 °C it sits on the edge of what source stepping can reach. The fast passives are not the cause, since ss_cold_high fails with slow ones. The failure at ss, 1.3 V, 0 °C has its own note with the table of all crossings.

## Fix
Not mended here. A held operating point that converges at ss below 70 °C is needed before these rows can be judged at the slow crossings.
