# Crossings of the ranges

We ran each block's shortest bench once at the crossings of the specification's ranges, with `make -f crossings/crossings.mk crossings` started 2026-12-23 04:03 UTC. The benches were ac_hg, ac_lg, chopper, servo_leak, stability, startup, startup_held, through `signoff sim crossings/crossings.toml` at each corner below on two cores. Every block is simulated from its schematic except the cap_array and the chopper and the ota, which are simulated from the extracted layout. This record is made outside CI by a make target, and it is no sign-off.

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
| bw_hg | ≥ 500 | Hz | schematic | 1,486 | 1,412 | 2,070 | 2,082 | 1,493 |
| bw_lg | ≥ 7,500 | Hz | schematic | 16,281 | 15,452 | 22,602 | 22,747 | 16,354 |
| noise_hg | ≤ 1 | uVrms | schematic | 0.7128 | 0.8181 | 0.8629 | 0.7403 | 0.7695 |
| noise_lg (stretch) | ≤ 5 | uVrms | schematic | 3.672 | 4.336 | 3.961 | 3.67 | 3.823 |
| servo_noise_counted | ≥ 1e-06 | uVrms | schematic | 0.4276 | 0.4622 | 0.5503 | 0.4666 | 0.4741 |
| loop_pm hg=0 | ≥ 60 | deg | schematic | 91.68 | 91.65 | 91.52 | 91.73 | 91.58 |
| loop_pm hg=1 | ≥ 60 | deg | schematic | 90.33 | 90.44 | 90.53 | 90.41 | 90.38 |
| cmfb_pm hg=0 | ≥ 45 | deg | schematic | 85.94 | 85.51 | 85.15 | 85.08 | 86.06 |
| cmfb_pm hg=1 | ≥ 45 | deg | schematic | 88.39 | 88.88 | 88.34 | 88.25 | 88.61 |
| servo_pm hg=0 | ≥ 60 | deg | schematic | 90 | 90.01 | 90.05 | 90 | 90.03 |
| servo_pm hg=1 | ≥ 60 | deg | schematic | 89.99 | 90 | 90.04 | 89.99 | 90.02 |
| startup tramp=1u | ≥ 0.1 | uA | schematic | 0.2086 | 0.2569 | 0.3177 | 0.2804 | 0.228 |
| startup tramp=1m | ≥ 0.1 | uA | schematic | 0.2086 | 0.2569 | 0.3177 | 0.2804 | 0.228 |
| startup_held | ≥ 0.1 | uA | schematic | 0.2086 | 0.2569 | 0.3177 | 0.2804 | 0.228 |
| ron_in | ≤ 5 | kOhm | layout | 1.615 | 3.177 | 1.497 | 2.44 | 1.146 |
| ron_fb | ≤ 20 | kOhm | layout | 1.826 | 3.177 | 1.501 | 2.445 | 1.248 |
| servo_leak | ≤ 100 | fA | schematic | 38.29 | 32.69 | 47.68 | 38.82 | 39.65 |

0 cells miss their limit or hold no value.
