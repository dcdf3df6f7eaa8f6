# Stability bench: common-mode margin read without its second pole

## What failed
The stability bench broke each loop with one series voltage source and took the loop gain as the ratio of the voltages on its two sides. That is exact only where the driving side's impedance Zs is far below the load's Zl. The common-mode break sits between the CMFB's diode output (vcmfb_o, about 1 MΩ) and the gates of the OTA's common-mode sinks (vcmfb_i, 5 to 6 pF). At the loop's crossover Zs/Zl is 0.3 to 0.7, so the probe lost the pole that the diode and the sink gates form, and cmfb_pm read 85 to 89° at every corner and crossing.

## Fix
Each loop is now read by double injection (Middlebrook) at its existing break. A voltage sweep through the series source gives Tv, a second sweep with a current source into the driving side gives Ti, and T = (Tv·Ti − 1)/(Tv + Ti + 2). The bench prints Zs/Zl = (Tv − T)/(1 + T) at each crossover and the margin that Tv alone would give, so a probe whose condition does not hold is visible in the figures.

We checked the formula and its sign conventions on an RC loop with a known loop gain, with the bench's own control lines. T matched the analytic loop gain within a relative error of 4e-9 over 1 Hz to 1 GHz. With Zs = Zl, the double injection read the true 36.9° while Tv alone read 67.2°.

As a second check, a copy of the channel core with the CMFB's sense inputs brought out was broken at the sense pair's gates, which the outputs drive with tens of pF on them (Zs/Zl 0.0004 to 0.0013). A voltage injection there agrees with the double injection at the CMFB output within 0.15° at every corner and range.

## Results
stability and the sense-gate copy, with the chopper, the capacitor array and the OTA from their extracted layouts and the other cells from their schematics (build/loops_work/stab_final, and sg_tt, sg_slow_cold, sg_fast_hot for the sense-gate copy):

| corner | range | cmfb crossover | cmfb_pm | Tv alone | Zs/Zl | sense-gate break | loop_pm (Zs/Zl) | servo_pm (Zs/Zl) |
|---|---|---|---|---|---|---|---|---|
| tt | low | 30.2 kHz | 52.6° | 85.6° | 0.67 | 52.6° | 90.5° (0.024) | 90.0° (1e-5) |
| tt | high | 15.5 kHz | 69.4° | 88.4° | 0.34 | 69.5° | 90.2° (0.004) | 90.0° (6e-5) |
| slow_cold | low | 27.2 kHz | 54.0° | 85.9° | 0.64 | 54.0° | 90.6° (0.023) | 90.0° (3e-6) |
| slow_cold | high | 13.7 kHz | 71.5° | 89.4° | 0.32 | 71.4° | 90.3° (0.003) | 90.0° (2e-5) |
| fast_hot | low | 33.1 kHz | 50.2° | 85.2° | 0.72 | 50.2° | 90.4° (0.024) | 90.1° (1e-4) |
| fast_hot | high | 17.3 kHz | 67.4° | 88.3° | 0.38 | 67.4° | 90.4° (0.004) | 90.1° (3e-4) |

At the crossings (`signoff sim crossings/crossings.toml stability`, build/loops_work/xstab_*), cmfb_pm is:

| crossing | low gain | high gain |
|---|---|---|
| ss_cold_high | 54.2° | 70.7° |
| ss_hot_low | 51.3° | 69.1° |
| ff_hot_low | 50.0° | 67.3° |
| ss_bcs | 49.5° | 67.1° |
| ff_wcs | 54.9° | 71.2° |

Every common-mode margin holds the 45° row, so the CMFB is unchanged. The least margin is in the low-gain range at ss_bcs (49.5°), which also has the highest crossover (34.4 kHz). Tv alone read 85.1 to 88.9° at the crossings. The differential and servo probes hold their condition (Zs/Zl at most 0.024), and their double-injection margins differ from Tv's by under 1.4°.
