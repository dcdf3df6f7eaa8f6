# OTA chopped gain with the thick-oxide pair

The thick-oxide input pair runs at gm/Id 24 at tt and 21 at fast_hot, against 27 and 24 for the thin-oxide pair it replaced. With the tail still at 8 µA the chopped high gain at fast_hot fell to 39.48 dB (schematic, ideal bench choppers), just under the 39.5 dB we hold the OTA to. The loss comes from the charge that the chopped Cin and Cfb draw at every edge, which the OTA delivers through gm1 (see the note on the chopped gain floor).

The tail is now 9 µA (18 reference units) and the fixed sinks were narrowed so the extra current goes to the common-mode sinks. OTA and CMFB together draw 11.6 µA at tt with ideal 0.5 µA and 0.25 µA references.

| corner | high gain, 200 Hz | low gain, 1 kHz |
|---|---|---|
| tt | 39.59 dB | 25.65 dB |
| slow_cold | 39.61 dB | 25.65 dB |
| fast_hot | 39.52 dB | 25.62 dB |
