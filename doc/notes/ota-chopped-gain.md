# OTA chopped gain floor

With the regulated cascode the OTA's DC gain is above 85 dB at every corner, yet the chopped high gain stays 0.4 to 0.5 dB under 40 dB. The held-chopper .ac bench gives more than the chopped transient, so we split the loss with two extra transients at tt (high gain, ideal bench choppers, schematic):

| change | 200 Hz gain |
|---|---|
| none (10 kΩ a side, 62 pF) | 39.53 dB |
| source 10 Ω a side | 39.66 dB |
| load 31 pF a side | 39.59 dB |

Three effects account for the rest:
- The feedback capacitor is swapped between outp and outn at every chopper edge, so it loads the output like a switched-capacitor resistor of conductance about 4·f_chop·Cfb. The OTA must deliver that charge through its gm, which gives a static error of about 4·f_chop·C_total/gm1, or 2.4% (0.21 dB) with 16 pF at the input node and 106 µS. The error does not depend on Cfb, so the low-gain range shows it as well.
- Cin swapped at every edge draws its charge through the 10 kΩ source resistors (0.13 dB).
- The demodulator's make-before-break overlap shorts the folding nodes for 100 ns of every 12.5 µs (about 0.07 dB), and the integrator's finite loop gain at 200 Hz costs 0.07 dB.

Raising the OTA's output resistance does not move the first two. Only a larger gm1 (more current), less capacitance at the input node or a lower chopping frequency would, so the chopped gain sits at 39.5 to 39.6 dB high gain and 25.6 dB low gain at tt, slow_cold and fast_hot.
