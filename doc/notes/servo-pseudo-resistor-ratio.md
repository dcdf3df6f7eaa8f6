# Servo: hv pseudo-resistor ratio

## What failed
The pseudo-resistor halves were sized as eight hv PMOS of W 0.15 um, L 5 um against a W/L 12 diode at 1 nA, for 3200:1 and 0.31 pA of saturation current. The measured ratio was about 500:1, because the narrow devices carry about six times more current per square than the wide diode.

## Fix
Each half is now six hv PMOS of W 0.15 um, L 40 um in series. The schematic's gm_s is 6.2 pS at tt, 6.6 pS at slow_cold and 5.7 pS at fast_hot with 0.1 uA into ib.
