# Latch-up distance in the OTA's PMOS rows

The first OTA layout that matched its schematic had 15 errors of the kit's rule LU.a: no part of a PMOS's p+ diffusion may be more than 20 µm from an n-well tap. Each row had one tap row, above its gate channel. The 20.25 µm tail fingers, the 20 µm input pair and the 54 µm tops reached beyond 20 µm from it at their lower edge.

We put a second tap under every PMOS strip, 0.9 µm below its diffusion. Its contacts sit between the source and drain columns, which cross it on metal1, and they are joined on metal2. The tops were split into two rows of 27 µm fingers. They are now 9 µm fingers in six rows, as the schematic's ng asks (`layout-ota-baseband-noise.md`). The thick-oxide pair's tap under its fingers is thick-oxide n+ as well, and its well was grown to 0.68 µm past that tap for rule NW.e1.

Once the boosters were drawn as single 40 µm fingers, as their schematic has them, the middle of each finger was again over 20 µm from both taps, and a 40 µm device in the pair's row pushed the tap above the pair out of reach. Every PMOS strip now also has a tap up each side, whose metal1 climbs to the tap row above, and the boosters have a row of their own.
