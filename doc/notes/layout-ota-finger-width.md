# OTA fingers wider than the schematic's

The first clean OTA layout read 27.0 to 30.8 nV/√Hz at 40 kHz at fast_hot, where the schematic reads 24.5, and its open-loop gain was 79 to 83 dB against the schematic's 98 dB. LVS passed, because it compares only the total W of merged fingers.

The kit's MOS models depend on the width of each finger, which the schematic sets through ng. The layout had drawn the booster reference's follower Mnc_boost_fol (30 µm, ng 1) as two and then six fingers, the tail (162 µm, ng 36) as eight fingers of 20.25 µm, and each booster input device (40 µm, ng 1) as two fingers of 20 µm. We set the schematic's ng to the layout's finger counts one device at a time and simulated it at fast_hot. The follower alone moved vref, and with it the folding nodes, from 196 to 161 mV, which took 35 mV from the sinks' drains. The tail's finger width moved the noise from 25.7 to 24.5 nV/√Hz, and the boosters' finger width cost 12 dB of gain.

The follower is now one 30 µm finger, the tail is 36 fingers of 4.5 µm in three rows, and each booster device is one 40 µm finger. A 40 µm PMOS finger has points more than 20 µm from taps above and below it, so every PMOS strip also has a tap up each side. The sinks, the tops and Mpr_rep were left with fewer, wider fingers than their ng, because in the same experiment each of them moved the noise by under 1% and the gain by under 1.5 dB. That bench's ideal CMFB stand-in hid their effect. In the channel the wide sink and top fingers put the outputs 159 mV below vcm_out and raised the baseband noise from 0.749 to 0.887 µVrms at tt (`layout-ota-baseband-noise.md`). Those devices are now drawn at the schematic's finger width too, spread over several rows.
