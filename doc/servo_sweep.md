# Servo sweep

The servo_hg bench (schematic servo, bias, CMFB and cap_out; extracted chopper, capacitor array and OTA) was run outside CI over electrode resistances and offsets. Each run searches the servo start, then fits the 200 Hz gain from the difference of two runs with and without the tone, at vos and at zero offset. The locked and own rows are servo_offset (gain shift at most 1.0 dB), servo_vg_step (at most 30 mV) and servo_margin (at least 25 mV), held here at ±0.2 V as well. A run that stops gives no figure for the rows it did not reach. The table is written by `make -f sweeps/servo.mk servo-sweep`.

| corner | electrodes (kOhm) | vos (V) | gain shift (dB) | vg step (mV) | vg peak (mV) | ripple (mVpp) | margin (mV) | vcm_in kick (mV) | run (s) | result |
|---|---|---|---|---|---|---|---|---|---|---|
| slow_cold | 2 / 2 | -0.3 | 0.136 | 11.2 | 211.7 | 63.0 | -82.6 | 0.87 | 338 | fails servo_margin |
| slow_cold | 2 / 2 | -0.2 | 0.006 | 7.2 | 139.2 | 55.8 | 42.3 | 0.84 | 325 | holds |
| slow_cold | 2 / 2 | 0.2 | 0.088 | 7.2 | 139.1 | 54.8 | 42.5 | 0.84 | 321 | holds |
| slow_cold | 2 / 2 | 0.3 | 0.150 | 11.2 | 211.7 | 62.7 | -82.6 | 0.85 | 344 | fails servo_margin |
| slow_cold | 2 / 20 | -0.3 | 0.075 | 11.3 | 42.4 | 38.8 | -81.1 | 0.58 | 327 | fails servo_margin |
| slow_cold | 2 / 20 | -0.2 |  |  |  |  |  |  | 221 | a start's pseudo-transient stops (timestep too small) |
| slow_cold | 2 / 20 | 0.2 | 0.032 | 7.4 | 14.4 | 18.8 | 45.0 | 0.33 | 320 | holds |
| slow_cold | 2 / 20 | 0.3 | 0.110 | 11.4 | 29.5 | 30.2 | -80.2 | 0.47 | 334 | fails servo_margin |
| slow_cold | 10 / 10 | -0.3 | 0.139 | 11.6 | 29.5 | 41.3 | -80.9 | 0.27 | 338 | fails servo_margin |
| slow_cold | 10 / 10 | -0.2 | 0.021 | 7.6 | 14.2 | 25.7 | 44.5 | 0.08 | 314 | holds |
| slow_cold | 10 / 10 | 0.2 | 0.031 | 7.6 | 14.8 | 25.8 | 44.7 | 0.10 | 327 | holds |
| slow_cold | 10 / 10 | 0.3 | 0.056 | 11.5 | 30.1 | 41.1 | -80.8 | 0.27 | 336 | fails servo_margin |
| slow_cold | 20 / 20 | -0.3 | 0.410 | 13.1 | 142.3 | 44.1 | -76.5 | 0.93 | 369 | fails servo_margin |
| slow_cold | 20 / 20 | -0.2 | 0.163 | 9.4 | 97.1 | 45.0 | 48.1 | 0.83 | 359 | holds |
| slow_cold | 20 / 20 | 0.2 | 0.220 | 9.4 | 97.1 | 45.6 | 48.0 | 0.78 | 339 | holds |
| slow_cold | 20 / 20 | 0.3 | 0.519 | 13.1 | 142.4 | 44.3 | -76.5 | 0.89 | 347 | fails servo_margin |
| tt | 2 / 2 | -0.3 | 0.012 | 10.6 | 261.4 | 78.2 | 108.4 | 1.17 | 316 | holds |
| tt | 2 / 2 | -0.2 | 0.005 | 7.3 | 176.4 | 66.2 | 232.6 | 1.07 | 299 | holds |
| tt | 2 / 2 | 0.2 | 0.006 | 7.3 | 176.4 | 65.5 | 232.6 | 1.06 | 299 | holds |
| tt | 2 / 2 | 0.3 | 0.045 | 10.5 | 261.4 | 78.1 | 108.4 | 1.17 | 315 | holds |
| tt | 2 / 20 | -0.3 | 0.035 | 10.8 | 46.4 | 40.7 | 110.9 | 0.86 | 275 | holds |
| tt | 2 / 20 | -0.2 |  | 7.1 | 30.5 | 18.9 |  | 0.57 | 231 | a start's pseudo-transient stops (timestep too small) |
| tt | 2 / 20 | 0.2 | 0.033 | 7.4 | 27.7 | 22.9 | 234.9 | 0.54 | 257 | holds |
| tt | 2 / 20 | 0.3 | 0.071 | 10.7 | 36.0 | 36.1 | 111.1 | 0.80 | 279 | holds |
| tt | 10 / 10 | -0.3 | 0.030 | 10.7 | 28.8 | 51.3 | 110.3 | 0.21 | 300 | holds |
| tt | 10 / 10 | -0.2 | 0.006 | 7.5 | 13.8 | 31.5 | 234.5 | 0.08 | 274 | holds |
| tt | 10 / 10 | 0.2 | 0.011 | 7.4 | 14.4 | 31.5 | 234.5 | 0.09 | 270 | holds |
| tt | 10 / 10 | 0.3 | 0.009 | 10.7 | 29.3 | 51.0 | 110.3 | 0.20 | 297 | holds |
| tt | 20 / 20 | -0.3 | 0.064 | 12.0 | 159.6 | 43.8 | 114.8 | 1.26 | 320 | holds |
| tt | 20 / 20 | -0.2 | 0.131 | 9.3 | 105.9 | 47.0 | 238.1 | 1.07 | 309 | holds |
| tt | 20 / 20 | 0.2 |  | 8.0 | 102.9 | 24.8 |  | 1.01 | 279 | a start's pseudo-transient stops (timestep too small) |
| tt | 20 / 20 | 0.3 | 0.216 | 12.0 | 159.7 | 43.7 | 114.9 | 1.24 | 321 | holds |

## Mismatch samples

Three fixed-seed samples at slow_cold, vos = 0.3 V, electrodes of 10 kOhm a side. Each sample draws the mismatch of every device, the swing copy's included.

| sample | gain shift (dB) | vg step (mV) | vg peak (mV) | ripple (mVpp) | margin (mV) | vcm_in kick (mV) | run (s) | result |
|---|---|---|---|---|---|---|---|---|
| 10001 | 0.088 | 10.9 | 28.9 | 40.5 | -80.7 | 0.25 | 320 | fails servo_margin |
| 10002 | 0.084 | 12.5 | 31.6 | 43.6 | -80.3 | 0.29 | 327 | fails servo_margin |
| 10003 | 0.087 | 11.4 | 29.0 | 30.8 | -80.8 | 0.24 | 341 | fails servo_margin |

## Caveat on the margins
This sweep ran the swing copy's DC sweep at gmin 1e-12 (the transients at 1e-15). At slow_cold that moves the copy's sense nodes, and the swing reads 0.19 to 0.85 V instead of the 0.10 to 1.0 V measured at gmin 1e-15 (the note Servo range margin from the measured swing), so the slow_cold margins above (and those of the samples) are not valid. The tt swing is the same at either gmin. Every other figure comes from the transients and stands. The deck now keeps gmin at 1e-15, and the sweep must be run again for the margins.
