# Servo: lead-lag resistor and peak-current stability

## What failed
The local loop's crossover is set by the first-stage gain above the zero of its lead-lag network times the output transconductance over Cres. The class-AB output's transconductance rises about 25 times from idle to a 10 µA peak, so the crossover rises with it during a Chp swap. With the output PMOS at W/L 10, a 550 kΩ lead-lag resistor (a side) showed 78° of small-signal margin at idle but oscillated rail to rail after the first edge in the edge bench, and 730 kΩ did the same.

## Fix
Each side now has a 370 kΩ lead-lag resistor (rppd, W 0.5 µm, L 720 µm). The small-signal margin is 59° at fast_hot and 81° at tt, and every corner's edge bench settles. A 460 kΩ resistor was also stable and shortened the hand-over by about 0.1 µs, but its margin at peak current was not measured, so it was not taken.
