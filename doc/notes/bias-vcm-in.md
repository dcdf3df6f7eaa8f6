# Bias: vcm_in from a follower

## What failed

vcm_in was the middle of the lower half of the vcm_out diode stack, so it sat at vcm_out / 2 (0.29 V at slow_cold, 0.35 V at fast_hot). Two things went wrong once the OTA input pair became thick oxide:
- The hv pair needs 0.64 V of Vsg at slow_cold, so at 0.29 V the tail would have kept only 0.17 V at 1.1 V.
- The OTA's pseudo-resistor replica now sends 2 to 4 nA into vcm_in, while the diode stack carries only 2.9 nA at slow_cold (and 0.7 µA at fast_hot). The tap could not hold its level against that.

## Fix

The stack is unchanged and still sets vcm_out. vcm_in now comes from an lv NMOS follower (W 0.15 µm, L 40 µm) whose gate is on vcm_out, with a 25 nA hv NMOS sink mirrored from the core. Its source impedance is about 1.4 MΩ, so 2 nA moves vcm_in by about 9 mV. The follower's Vgs rises at slow corners, which is where the pair needs the headroom.

Schematic, bias alone, operating point:

| corner | vcm_in | vcm_out |
|---|---|---|
| tt | 0.249 V | 0.628 V |
| slow_cold | 0.154 V | 0.573 V |
| fast_hot | 0.351 V | 0.699 V |
| fast, 70 °C, 1.1 V | 0.254 V | 0.589 V |
| slow, 70 °C, 1.1 V | 0.156 V | 0.580 V |
| fast, 0 °C, 1.3 V | 0.349 V | 0.682 V |

The core and its output currents are unchanged.
