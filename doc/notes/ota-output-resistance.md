# OTA output resistance and the regulated NMOS cascode

The OTA's output resistance was set by the NMOS side. The sinks show only about 1 MΩ (gm/gds of sg13_lv_nmos stays near 55 even at L = 20 µm), and a plain NMOS cascode multiplies that by about 40. The first cut measured 42 MΩ a side against about 10 GΩ on the PMOS side, so the output pole sat near 60 Hz with 62 pF and the chopped high gain was only 39.0 to 39.2 dB.

Longer cascodes and sinks gained little, so each NMOS cascode now has its own booster. The booster is a PMOS pair (inputs near 0.2 V, where an NMOS input has no headroom) with an NMOS mirror load and a 0.1 µA tail. It compares the cascode source with vref and drives the cascode gate.

vref comes from a high-density NMOS diode and a low-density follower of the same L, with a sink replica as the follower's load. It sits at 0.199 V (fast_hot), 0.204 V (tt) and 0.215 V (slow_cold), which keeps the sinks just saturated while the cascode still has 0.1 V at 0.30 V output.

## Results

Differential output resistance a side, outputs forced, schematic:

| corner | NMOS side | PMOS side | total |
|---|---|---|---|
| tt | 2.5 GΩ | 3.2 GΩ | 1.4 GΩ |
| slow_cold | 1.9 GΩ | 2.0 GΩ | 0.97 GΩ |
| fast_hot | 0.30 GΩ | 3.8 GΩ | 0.27 GΩ |

The slow_cold and fast_hot rows are from the booster's first sizing (input pair W 8 µm, L 4 µm), the tt row from the final one. At slow_cold and 1.1 V the output resistance stays above 170 MΩ a side from 0.30 V to 0.85 V (177 MΩ at 0.30 V, 259 MΩ at 0.85 V).

At fast_hot the sinks sit 10 mV above their saturation voltage and the booster gain is lower, so the NMOS side drops to 0.3 GΩ. The gain error this leaves is under 0.02 dB.
