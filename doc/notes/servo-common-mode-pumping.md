# Servo: output CM pumped by the chopper edges

## What failed
With the capacitively coupled NMOS, and later with a fixed 0.8:1 copy, every Chp swap was restored mostly by the pushing PMOS. Each edge moved the output CM up by several mV, and the output CM loop (11 kHz) could not return it in a 12.5 µs phase. In the edge bench (0.6 V across hpp - hpn, 10 kΩ switches, 5 pF) the CM climbed from 0.63 V to 0.98 V in 400 µs with the coupled NMOS, and to 0.80 V with a fixed 0.8:1 copy.

## Fix
The NMOS copy ratio is near 1:1 and the CM correction is two-sided (MC1 copy in, MC2 copy out), so the edge charge is returned in equal parts by both outputs and the CM loop only trims a small error. The edge bench now holds the CM 4 to 15 mV below vcm_out at every corner.
