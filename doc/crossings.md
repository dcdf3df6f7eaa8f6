# Crossings of the ranges

We ran each block's shortest bench once at the crossings of the specification's ranges, with `make -f crossings/crossings.mk crossings` started 2026-12-22 18:35 UTC. The benches were ac_hg, ac_lg, chopper, servo_leak, stability, startup, startup_held, through `signoff sim crossings/crossings.toml` at each corner below on two cores. Every block is simulated from its schematic except the chopper, which is simulated from the extracted layout. This is a record kept by hand outside CI, and it is no sign-off.

## Corners

| corner | process | vdd (V) | temp (°C) | res, cap, hbt |
|---|---|---|---|---|
| ss_cold_high | ss | 1.3 | 0 | wcs |
| ss_hot_low | ss | 1.1 | 70 | wcs |
| ff_hot_low | ff | 1.1 | 70 | bcs |
| ss_bcs | ss | 1.2 | 27 | bcs |
| ff_wcs | ff | 1.2 | 27 | wcs |

## Figures

A value marked ✗ misses its limit. A cell without a value gives the first error of its run, whose log is in build/crossings/CORNER/spec/BENCH. The netlist column is signoff's word for the run: a bench of the whole channel reads schematic even where one of its blocks is extracted.

| figure | limit | unit | netlist | ss_cold_high | ss_hot_low | ff_hot_low | ss_bcs | ff_wcs |
|---|---|---|---|---|---|---|---|---|
| bw_hg | ≥ 500 | Hz | schematic | no value: Transient op failed, timestep too small | 1,435 | 2,107 | no value: Transient op failed, timestep too small | 1,516 |
| bw_lg | ≥ 7,500 | Hz | schematic | no value: Transient op failed, timestep too small | 15,659 | 22,896 | no value: Transient op failed, timestep too small | 16,555 |
| noise_hg | ≤ 1 | uVrms | schematic | no value: Transient op failed, timestep too small | 0.8226 | 0.8788 | no value: Transient op failed, timestep too small | 0.7762 |
| noise_lg (stretch) | ≤ 5 | uVrms | schematic | no value: Transient op failed, timestep too small | 4.311 | 3.956 | no value: Transient op failed, timestep too small | 3.808 |
| servo_noise_counted | ≥ 1e-06 | uVrms | schematic | no value: Transient op failed, timestep too small | 0.4622 | 0.5548 | no value: Transient op failed, timestep too small | 0.4741 |
| loop_pm hg=0 | ≥ 60 | deg | schematic | no value: Transient op failed, timestep too small | 91.6 | 91.51 | no value: Transient op failed, timestep too small | 91.55 |
| loop_pm hg=1 | ≥ 60 | deg | schematic | no value: Transient op failed, timestep too small | 90.42 | 90.53 | no value: Transient op failed, timestep too small | 90.37 |
| cmfb_pm hg=0 | ≥ 45 | deg | schematic | no value: Transient op failed, timestep too small | 85.7 | 85.41 | no value: Transient op failed, timestep too small | 86.26 |
| cmfb_pm hg=1 | ≥ 45 | deg | schematic | no value: Transient op failed, timestep too small | 89.01 | 88.48 | no value: Transient op failed, timestep too small | 88.71 |
| servo_pm hg=0 | ≥ 60 | deg | schematic | no value: Transient op failed, timestep too small | 90.01 | 90.05 | no value: Transient op failed, timestep too small | 90.03 |
| servo_pm hg=1 | ≥ 60 | deg | schematic | no value: Transient op failed, timestep too small | 90 | 90.05 | no value: Transient op failed, timestep too small | 90.02 |
| startup tramp=1u | ≥ 0.1 | uA | schematic | 0.2086 | 0.2569 | 0.3177 | 0.2804 | 0.228 |
| startup tramp=1m | ≥ 0.1 | uA | schematic | 0.2086 | 0.2569 | 0.3177 | 0.2804 | 0.228 |
| startup_held | ≥ 0.1 | uA | schematic | 0.2086 | 0.2569 | 0.3177 | 0.2804 | 0.228 |
| ron_in | ≤ 5 | kOhm | layout | 1.615 | 3.177 | 1.497 | 2.44 | 1.146 |
| ron_fb | ≤ 20 | kOhm | layout | 1.826 | 3.177 | 1.501 | 2.445 | 1.248 |
| servo_leak | ≤ 100 | fA | schematic | 38.29 | 32.7 | 47.69 | 38.82 | 39.66 |

22 cells miss their limit or hold no value.
