# Low-gain THD and the servo's charge-path resistors

## Failure
thd_lg at slow_cold fell from −78.1 dB (clean-clone CI run of f824bbf) to −65.1 dB (clean-clone CI run of 0ebc017), and at tt to −68.8 dB. The row's limit is −60 dB, so it still holds, with 5 dB to spare at slow_cold. The third harmonic sets it: 5.5·10⁻⁴ of the fundamental at slow_cold against 4.3·10⁻⁵ at fast_hot.

## Cause
The 28 kΩ rppd resistors between the servo's class-AB outputs and CH_hp (the note Servo charge at the chopper edges). Runs of thd_lg at slow_cold with only those two resistors changed in the servo's netlist (a scratch work tree, extracted core):

| RCP, RCN | THD (dB) |
|---|---|
| about 0.2 kΩ (20 × 0.5 µm) | −78.0 |
| 14 kΩ (0.5 × 27 µm) | −67.7 |
| 28 kΩ (0.5 × 54 µm, the design) | −65.2 |
| the servo before the resistors | −78.4 |

We take it that without the resistors Chp's far plate sits on the 92 pF reservoir through CH_hp alone, so it holds the summing node during the input chopper's edges. Behind 28 kΩ it lets go on the 100 ns scale of those edges, and the summing node's edge transient, which grows with the signal, reaches the OTA's pair in larger steps. This explanation was not checked by a run that saves the summing node.

## Fix
None. The resistors are what keep the summing node within about 30 mV at every edge with ±0.3 V of electrode offset, and that is the harder requirement. The row holds, and the datasheet gives the THD as measured with them.

## Measurement
The bench now fits the harmonics to the difference of two runs from one start, with and without the tone, so that the start's settling cannot leak into them. At slow_cold that moved the figure by 0.1 dB (−65.20 against −65.10 dB from one run), so the drop is the circuit's.
