# Bias: mirror reference out of saturation

## What failed
With lv NMOS in the beta-multiplier core (W/L 10 at 0.25 uA), the diode node sat at 0.10 V at tt and 0.045 V at fast_hot. The reference device was then barely saturated, and the output sinks gave 0.76 uA instead of 0.5 uA at tt.

## Cause
Long lv NMOS have a threshold near 0.2 V, so weak inversion at W/L 10 leaves almost no drain voltage on the diode.

## Fix
The core NMOS and the three output sinks are hv NMOS, whose weak-inversion Vgs is 0.40 to 0.57 V. The sinks now match the core within 2 %.
