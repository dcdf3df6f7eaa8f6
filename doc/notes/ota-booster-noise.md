# OTA cascode booster flicker

The boosters sit after the demodulator, so their noise reaches the output at baseband. A booster's input-referred voltage appears at the cascode source, and the sink's output conductance (about 1 µS) turns it into output current, just as the gate noise of a plain cascode does.

The first booster used a PMOS pair of W 8 µm, L 4 µm and an NMOS mirror of W 1 µm, L 10 µm. The noise bench at tt gave 757 nVrms (1 Hz to 200 Hz, OTA input-referred) for the baseband group, against 292 nVrms with the plain cascodes.

The pair is now W 40 µm, L 10 µm and the mirror W 4 µm, L 40 µm, which is about 12 times the gate area and a lower mirror gm. Each pair device now gives 83 nVrms and each mirror device 61 nVrms, and the baseband group is 235 nVrms at tt.
