# Servo output common mode at slow_cold

## What failed
The low-gain THD at slow_cold read -44 dB, with every harmonic from 2 to 9 within 20 dB of each other, which is the signature of a transient in the window rather than of distortion.

## Cause
The servo's outputs start from the operating point at about 0.72 V common mode, 0.15 V above vcm_out, drift down slowly and then drop to vcm_out within about 0.2 ms near 2.4 ms. The operating point is defined by the output common-mode loop's DC path, while the transient settles through its capacitive sense and the slow loop on the first-stage load gates, whose gate capacitance is about 160 pF. The 130 mV step couples through Chp into the OTA's input common mode (40 mV) inside the THD window.

## Status
Not fixed. Holding only the servo's differential output at the operating point, and leaving its common mode free, gave the same drift. The servo needs an output common-mode loop whose DC point equals its settled one; until then the low-gain THD at slow_cold stands in signoff/pending.
