# Servo: class-AB output stage

## What failed
The first output stage drove its NMOS through a 0.5 pF coupling capacitor and biased the gate through an off NMOS.
- The output NMOS mirrored its master at 4:1 but drew 0.46 µA, because drain-induced barrier lowering at L 0.5 µm is strong. A later 8 µm single-finger sink against a 2 µm master added a 25 mV threshold difference from the narrow-width effect.
- The coupled gate is a node of about 2 GΩ and 0.6 pF. With the quieter first stage its thermal noise sat in the 1 Hz to 200 Hz band and reached hpp - hpn at 0.33 µVrms a side.
- With high-gain loads the first-stage outputs can rise only about 0.1 V before the loads leave saturation, so the coupled NMOS pulled only 0.2 µA at an edge while the PMOS pushed 4 µA.

## Fix
Each output NMOS now mirrors the opposite output's PMOS: MPI (1:4, same gate) feeds the diode MND, and MON is 4:1 of MND. A push on one output is then a pull of equal size on the other. The output CM loop adds a copy of MC1 and removes a copy of MC2 at each MND, which is zero at balance.

The PMOS is W 4 µm, L 2 µm in four fingers, and its replica MRP (1:4 at 25 nA) sets the first-stage CM. Every mirror uses equal finger widths. The quiescent current is 79 to 110 nA a side over the corners and the peak at a 0.6 V Chp swap is 3.98 to 5.56 µA at tt, slow_cold and fast_hot.
