# Bias: start-up with a DC path, and vmid

## What failed
The first start-up was a 2 pF capacitor that lifted a kick node with the supply ramp and pulled the PMOS mirror gates down. It has no DC path, so a slow ramp or a brown-out can leave the beta multiplier in its zero-current state for good.

## Fix
A sense branch (MSC, a diode, and MSP, an hv PMOS whose gate is the NMOS mirror node nb) drives the gate of an injector (MSI) that pulls the PMOS mirror gate pb down. While nb sits at zero, MSP is fully on and MSI injects until the core runs. Once it runs, an Iref/10 sink (MSN) holds the sense node low, and MSI's leakage stays under 1 nA at fast_hot because its L is 10 µm. The diode ahead of MSP cuts the sense branch's idle current from about 25 nA to under 0.03 nA at fast_hot.

vmid, the reference for the servo's output common mode, is the middle of two equal rhigh resistors of about 21 MΩ (72 strips of 100 µm each), which draw 30 nA at tt and at most 40 nA at fast_hot, with 2 pF of MIM to each rail.

## Results
Bias alone, operating point (schematic, a deck of its own run through `signoff sim`):

| corner | core current | vmid - vdd/2 | vcm_out | vcm_in | injector current |
|---|---|---|---|---|---|
| tt | 0.251 µA | -0.6 µV | 0.628 V | 0.249 V | 0.07 nA |
| slow_cold | 0.208 µA | -0.5 µV | 0.573 V | 0.154 V | 0.002 nA |
| fast_hot | 0.320 µA | -0.7 µV | 0.699 V | 0.353 V | 0.8 to 2.4 nA |
| ss, 1.1 V, 70 °C | 0.257 µA | -0.5 µV | 0.580 V | 0.156 V | 0.07 nA |
| ff, 1.1 V, 70 °C | 0.318 µA | -0.5 µV | 0.589 V | 0.256 V | 0.8 to 2.2 nA |

vcm_out, vcm_in and the core current agree with the first cut's figures (see bias-vcm-in.md) within 3 mV and 2%.

The startup_held bench drops the supply to 0.2 V for 50 µs, where the core stops, and brings it back over 100 µs, too slowly for a kick. The core current 200 µs later is in the README's results from the sign-off run.
