# Model records

Written by `make model-records` from the block parameters that the model bench saved at each corner. Every figure is the model's, not a transistor simulation's. A corner whose block simulations failed is listed with its reason.

## tt

| range | tone | peak input (mV) | THD (dB) |
|---|---|---|---|
| hg | 200 Hz | 1 | -122.3 |
| hg | 200 Hz | 2 | -111.0 |
| hg | 200 Hz | 4 | -97.8 |
| hg | 200 Hz | 6 | -87.0 |
| hg | 200 Hz | 7 | -72.5 |
| hg | 200 Hz | 8 | -34.4 |
| hg | 200 Hz | 10 | -22.9 |
| lg | 1000 Hz | 5 | -135.9 |
| lg | 1000 Hz | 10 | -124.6 |
| lg | 1000 Hz | 20 | -111.4 |
| lg | 1000 Hz | 30 | -100.5 |
| lg | 1000 Hz | 35 | -85.5 |
| lg | 1000 Hz | 40 | -42.0 |
| lg | 1000 Hz | 50 | -29.7 |

| frequency (Hz) | high gain (dB) | low gain (dB) |
|---|---|---|
| 0.1 | 30.99 | 24.90 |
| 0.3 | 37.49 | 25.82 |
| 1 | 39.67 | 25.94 |
| 3 | 39.93 | 25.95 |
| 10 | 39.96 | 25.95 |
| 100 | 39.95 | 25.95 |
| 200 | 39.91 | 25.95 |
| 1000 | 38.74 | 25.94 |
| 3000 | 34.02 | 25.85 |
| 10000 | 24.70 | 24.97 |
| 30000 | 15.27 | 20.79 |

| frequency (Hz) | input noise, high gain (nV/rtHz) |
|---|---|
| 1 | 301.3 |
| 3 | 130.0 |
| 10 | 70.2 |
| 30 | 53.0 |
| 100 | 46.9 |
| 200 | 45.6 |

| offset (mV) | slew current (fA) | recovery (s) |
|---|---|---|
| +300 | 258 | 141.1 |
| -300 | 244 | 149.4 |

## slow_cold

No record: `model_bench: ota_curves: ngspice exit -9: Note: Transient op finished successfully (see build/model_records/slow_cold/spec/model_record/slow_cold/model/ota_curves/deck.log)`

## fast_hot

| range | tone | peak input (mV) | THD (dB) |
|---|---|---|---|
| hg | 200 Hz | 1 | -115.1 |
| hg | 200 Hz | 2 | -104.7 |
| hg | 200 Hz | 4 | -91.9 |
| hg | 200 Hz | 6 | -81.6 |
| hg | 200 Hz | 7 | -72.9 |
| hg | 200 Hz | 8 | -57.6 |
| hg | 200 Hz | 10 | -26.4 |
| lg | 1000 Hz | 5 | -128.8 |
| lg | 1000 Hz | 10 | -118.4 |
| lg | 1000 Hz | 20 | -105.6 |
| lg | 1000 Hz | 30 | -95.3 |
| lg | 1000 Hz | 35 | -86.5 |
| lg | 1000 Hz | 40 | -70.5 |
| lg | 1000 Hz | 50 | -32.3 |

| frequency (Hz) | high gain (dB) | low gain (dB) |
|---|---|---|
| 0.1 | 30.13 | 24.67 |
| 0.3 | 37.04 | 25.78 |
| 1 | 39.59 | 25.93 |
| 3 | 39.90 | 25.94 |
| 10 | 39.94 | 25.94 |
| 100 | 39.94 | 25.94 |
| 200 | 39.91 | 25.94 |
| 1000 | 39.07 | 25.93 |
| 3000 | 35.15 | 25.87 |
| 10000 | 26.26 | 25.24 |
| 30000 | 16.88 | 21.82 |

| frequency (Hz) | input noise, high gain (nV/rtHz) |
|---|---|
| 1 | 449.3 |
| 3 | 186.5 |
| 10 | 91.7 |
| 30 | 62.1 |
| 100 | 50.8 |
| 200 | 48.3 |

| offset (mV) | slew current (fA) | recovery (s) |
|---|---|---|
| +300 | 283 | 115.7 |
| -300 | 272 | 120.6 |
