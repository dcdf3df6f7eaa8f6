# OTA input pair length and flicker at 40 kHz

The input pair's flicker is still present at the chopping frequency. At tt each pair device gives 16.4 nV/√Hz input-referred at 40 kHz against about 10 nV/√Hz of thermal noise, so the pair alone is 23 nV/√Hz.

We tried W 240 µm, L 3 µm (same W/L, 2.25 times the area) to lower it. The noise bench gave 17.0 nV/√Hz a device at 40 kHz and more at 10 Hz, so the PSP flicker of sg13_lv_pmos grows with L faster than the area reduces it here, and the extra gate capacitance also raises the noise gain. The pair is back at W 160 µm, L 2 µm.
