# Servo: output PMOS size against load headroom

## What failed
The first-stage CM sits at vdd minus the output PMOS's idle Vsg. With the PMOS at W/L 10 the idle Vsg fell to 0.19 V at fast_hot, the hv loads (Vdsat 0.22 V) went into triode and the amplifier noise rose to 2.9 µVrms at fast_hot, with 36° of local phase margin.

## Fix
The output PMOS is W/L 2 (W 4 µm, L 2 µm), which lowers the first-stage CM by about 40 mV. The loads just stay saturated at fast_hot (Vsd 0.23 V) and the amplifier noise there is 1.18 µVrms.

This costs drive. At W/L 10 the Chp hand-over took 0.67 µs with 12 µA peaks. At W/L 2 it takes 1.0 to 1.2 µs at tt, slow_cold and fast_hot, and the peak is 3.1 µA at slow_hot.
