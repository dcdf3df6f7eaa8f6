# Servo: first-stage load bias

## What failed
- lv PMOS loads of W 20 µm, L 200 µm took about 30 nA of gate current from their 50 nA diode master at tt. The loads then carried 0.46 µA against 0.8 µA planned and the first stage railed.
- hv PMOS loads fixed that, but their diode master needed 1.04 V of Vsg at slow_cold, so the 1.1 V supply left its NMOS feed in triode. The loads lost 20% against the tail and the first-stage CM loop ran out of range.

## Fix
The load gate (vbl) is no longer a diode. MVD sinks a fixed 27 nA from vbl and MKY sources 6/5 of the current in the xa/xb sense devices of the first-stage CM loop. The slow vbl loop therefore adjusts the load current until that loop sits at its centre, whatever the load and tail mirrors do, and vbl can go down to 0.15 V at slow_cold. The large load gate capacitance is the dominant pole of this loop, and the fast first-stage CM loop (tail return through MKI) sits inside it.
