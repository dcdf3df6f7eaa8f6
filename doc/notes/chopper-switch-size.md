# Chopper switch size at slow_cold

A transmission gate of 1 µm devices at the minimum length of 0.13 µm reached 64 kΩ at mid-rail at slow_cold (mos_ss, 1.1 V, 0 °C), worst over 0.25 to 0.85 V. Both devices sit near threshold there, so the gate is far from the 5 kΩ that CH_in needs and cannot be fixed by width alone at a reasonable gate charge.

We swept length and width with the same DC method that the chopper testbench uses (1 mV across the switch, Ron = 1 mV / I). At 1 µm width the worst Ron was 64 kΩ at L = 0.13 µm, 26 kΩ at 0.2 µm, 20 kΩ at 0.3 µm and 22 kΩ at 0.5 µm. The threshold falls with length in this kit, so 0.3 µm gives the lowest Ron for its gate area short of the minimum-length corner spread. The peak sits at mid-rail where the PMOS is the weaker device, so the PMOS is drawn twice as wide as the NMOS.

The chosen gate is NMOS 4 µm (2 fingers) and PMOS 8 µm (2 fingers), both at L = 0.3 µm, with half-size dummies on the b side. The range switches of cap_array and cap_out use NMOS 1 µm and PMOS 2 µm at the same length.

| run (schematic) | corner | worst Ron 0.40 to 0.70 V | worst Ron 0.25 to 0.85 V |
|---|---|---|---|
| chopper testbench | slow_cold | 3.04 kΩ | 3.04 kΩ |
| chopper testbench | tt | 1.20 kΩ | 1.26 kΩ |
| chopper testbench | fast_hot | 0.67 kΩ | 0.78 kΩ |
| chopper testbench | ff, 1.1 V, 70 °C | 1.12 kΩ | 1.13 kΩ |
| chopper testbench | ss, 1.1 V, 70 °C | 2.35 kΩ | 2.35 kΩ |
| gate alone, NMOS 1 µm, PMOS 2 µm | slow_cold | | 12.8 kΩ |

The limits are 5 kΩ (CH_in, 0.40 to 0.70 V) and 20 kΩ (CH_fb, CH_hp and the range switches, 0.25 to 0.85 V).
