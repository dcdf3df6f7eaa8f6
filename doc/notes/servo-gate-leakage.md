# Servo: thin-oxide gates on the integrating node

## What failed
The first servo put an lv NMOS input pair and an lv pseudo-resistor on the integrating node. A DC run of an lv NMOS gate (W 10 um, L 10 um, 0.6 V on the gate, source, drain and bulk at 0) drew 1.0 nA at tt and 5.6 nA at fast_hot, about 10 and 56 pA/um2. Even at 0.1 V the density is about 0.15 pA/um2 at fast_hot. The pseudo-resistor chain, six devices of 0.75 um2, lost several pA to tunnelling between its inner nodes and its gate, more than its own 0.3 pA saturation current, so its inner nodes floated to vdd.

## Cause
The lv oxide tunnels at any useful gate voltage, and the integrating node tolerates 0.1 pA in total at fast_hot.

## Fix
Every gate that touches the integrating node or the pseudo-resistor chain is now hv oxide: the input pair, the chain devices, their gate-bias diodes and the reset switches. The kit's hv model has no gate current. An hv NMOS pair needs about 0.57 V of Vgs at slow_cold (W/L 50, 0.6 uA), so it cannot sit at vcm_out (0.58 V at 1.1 V). An lv PMOS follower (W/L 12 at 1 nA) lifts the pseudo-resistor's input by about 0.2 V, and the integrating nodes sit at that level.
