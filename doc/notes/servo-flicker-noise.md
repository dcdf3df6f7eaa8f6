# Servo: amplifier flicker at the outputs

## What failed
The first servo gave 11.1, 3.5 and 1.14 µV/√Hz at 1, 10 and 100 Hz at hpp - hpn (tt), 25.8 µVrms over 1 Hz to 200 Hz. A Miller integrator passes its amplifier's input-referred noise to the output at unity noise gain above about 0.01 Hz, and CH_hp with the OTA's demodulator brings it to the channel input times Chp/Cin. The largest terms were the small diode loads of the first stage, the output PMOS and the CMFB-driven loads, all referred through a first-stage gain of only 15.

## Fix
- The first stage has no diode load. Its loads are hv PMOS current sources of W 160 µm, L 160 µm. Their flicker current scales as 1/L at a fixed current, and hv oxide avoids the gate current that made lv loads of this size unusable.
- The input pair is hv NMOS, W 1000 µm, L 20 µm (20,000 µm² each). hv NMOS and hv PMOS measured within 5% of each other per area at 0.8 µA (670 and 700 nV/√Hz at 1 Hz for 1000 µm²), so the NMOS stayed.
- A floating lead-lag (370 kΩ rppd a side, 2 x 2.7 pF MIM) limits the first-stage gain to about 8 above 40 kHz for stability, while the gain stays above 1000 in the noise band. The output stage then refers in at under 0.1 µVrms.

The noise bench (acn, integrating nodes held by 1e15 H) gives 0.94 µVrms for the amplifier at tt (292, 102 and 56 nV/√Hz at 1, 10 and 100 Hz), 0.90 at slow_cold and 1.18 at fast_hot. The pseudo-resistor adds 0.83 µVrms at tt, almost all below 10 Hz.

The pair now sets the floor. Its shot and induced-gate noise at 0.77 µA a side are 28 nV/√Hz a device, about 0.56 µVrms at hpp - hpn by themselves, so 0.66 µVrms is out of reach at this current. Doubling the pair area to 40,000 µm² each lowered the pair's flicker only from 0.44 to 0.36 µVrms a device, because its gate capacitance raises the noise gain and the induced gate noise.
