# Chopper: sized to the Ron limit, not wider

## What failed
One of the ten CMRR mismatch samples read 78.4 dB, limited by charge-injection mismatch in CH_in. The first cut's switches (NMOS 4 µm, PMOS 8 µm, L 0.3 µm, two fingers) gave 3.04 kΩ worst at slow_cold over 0.40 to 0.70 V against the 5 kΩ that the input chopper needs. Every micrometre beyond that width only adds channel charge, which each edge injects into Cin.

## Fix
The switches are NMOS 3 µm and PMOS 6 µm (two fingers, L 0.3 µm), with one-finger dummies, so each width falls by a quarter. One cell still serves CH_in, CH_fb and CH_hp.

Chopper bench (schematic, benches/chopper.sp through `signoff sim`):

| corner | ron_in_kohm | ron_fb_kohm |
|---|---|---|
| tt | 1.62 | 1.69 |
| slow_cold | 4.15 | 4.15 |
| fast_hot | 0.89 | 1.04 |
| ss, 1.1 V, 70 °C | 3.18 | 3.18 |
| ff, 1.1 V, 70 °C | 1.50 | 1.50 |

The drawn chopper gives the same figures at the three corners from its extracted netlist (`signoff run signoff/chopper.toml`). The effect on CMRR over the mismatch samples is recorded with the cmrr_hg run in the README.
