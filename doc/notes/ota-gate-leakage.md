# OTA input bias and gate leakage

The input pair (sg13_lv_pmos, W 160 µm, L 2 µm each) leaks gate current into vip and vin. In the schematic operating point with vip held at vcm_in, each gate sources 41 pA at tt, 17 pA at slow_cold and 108 pA at fast_hot.

## What failed

The first pseudo-resistor was two off PMOS in anti-series (gate, source and well tied at the middle node). Its current saturates at the off current of one device, about 0.1 pA, so the leakage pushed vip to 0.60 to 0.72 V and drove the tail into triode.

## Fix

Each input now has two diode-connected PMOS in anti-parallel (W 2 µm, L 0.5 µm, well on source). Either direction conducts exponentially, so vip settles 0.05 V above vcm_in at tt, 0.12 V at slow_cold and 0.006 V at fast_hot.

Note that any element that carries the leakage has an incremental resistance of at most nVt/I, about 0.3 to 2 GΩ here, and an estimated 60 MΩ at fast_hot where the diodes' own current dominates. A resistance well above 100 GΩ cannot coexist with this pair. We accept it because vip carries the chopped signal: at 40 kHz the input node's admittance is about 4 µS, and by estimate the shunt noise current adds under 5 nV/√Hz at the worst corner.

Two consequences remain:
- In a bench with the choppers held, the pseudo-resistor opens the loop below 10 Hz (tt) to about 150 Hz (fast_hot). Low-frequency gain and baseband noise from such a bench need care.
- Leakage mismatch between vip and vin becomes input offset (about 3 mV for a 10% mismatch, by estimate), which the demodulator turns into output ripple.
