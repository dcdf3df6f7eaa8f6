# Servo charge at the chopper edges

## Failure
With electrode offset, every chopper edge drove the OTA's virtual ground far from its level for a few hundred nanoseconds. At slow_cold with +0.2 V of offset, vip fell to −0.12 V and vin rose to +0.37 V, 0.49 V differential for about 0.3 µs, and the OTA's input pseudo-resistors conducted. At ±0.3 V servo_hg lost 0.48 to 0.69 dB of gain at slow_cold, and the tt and fast_hot runs at +0.3 V stopped on a c2 rise with "timestep too small" at node xdut.vcm_in (Servo offset bench stops at vos = +300 mV).

## Cause
Each edge moves Chp's plate by the difference of the servo outputs, up to 0.75 V. That charge came from Cres through CH_hp alone, in nanoseconds. The opposite charge on Cin comes through the electrode's resistance and CH_in, with a time constant of 100 to 160 ns. The two charges reached the virtual ground at different times, and the difference was the spike.

## Fix
Each servo output now reaches CH_hp through a kit poly resistor (RCP, RCN: rppd, W 0.5 µm, L 54 µm). It sits between the servo's own output node (cresp, cresn, where Cres, C_int and the class-AB stage meet) and the port hpp, hpn. Its 28 kΩ (25 kΩ at res bcs, 31 kΩ at res wcs) with CH_hp's on-resistance into Chp (40 Cu) gives about the time constant of 10 kΩ and CH_in into Cin (100 Cu), so both charges arrive together. Cres still holds the output level through the edge, and the class-AB stage refills it within the microsecond that the step is read after.

Runs of servo_hg with the resistor in (schematic servo, bias, CMFB and cap_out; extracted chopper, capacitor array and OTA; 10 kΩ a side):

| run | gain shift (dB) | vg step (mV) | vg peak (mV) | ripple (mVpp) | vcm_in kick (mV) |
|---|---|---|---|---|---|
| slow_cold, vos = +0.3 V (build/servo_work/b1_slow_cold, 1 ms fit) | 0.024 | 11.6 | 30.1 | 42.2 | 0.28 |
| tt, vos = +0.3 V (build/servo_work/b1_tt, 1 ms fit) | 0.008 | 10.8 | 29.2 | 52.7 | 0.22 |
| fast_hot, vos = +0.3 V (build/servo_work/b2_fh_p) | 0.040 | 8.7 | 27.7 | 39.7 | 0.12 |
| slow_cold, vos = −0.3 V (build/servo_work/b2_sc_m) | 0.121 | 11.6 | 29.5 | 41.2 | 0.28 |

The tt and fast_hot runs at +0.3 V now run to the end. The largest excursion during an edge is about 30 mV, against half a volt before, and vcm_in moves by less than 0.3 mV. The step 1 µs after the edge stays near 11 mV, because Cres gives up Chp's charge and droops by about Q/Cres until the class-AB stage has refilled it.

## Other electrodes
The resistor is matched to 10 kΩ a side. The sweep outside CI (Servo sweep, the committed table) shows what is left at other electrodes. With 2 kΩ a side the electrode charge arrives first and the peak excursion grows to 212 mV at slow_cold and 261 mV at tt, and with 20 kΩ the servo's charge arrives first and the peak is 142 to 160 mV. The gain shift stays within 0.52 dB (slow_cold, 20 kΩ, +0.3 V) and the step 1 µs after the edge within 13.1 mV. Three of the 64 runs stopped in a start's pseudo-transient, two of them with the unequal pair of 2 and 20 kΩ at −0.2 V.

## Noise
The resistors' white noise reaches the input times Chp/Cin from each side. In ac_hg (build/servo_work/ac_hg1) the two resistors give 0.171 µVrms at tt and 0.174 µVrms at fast_hot over 1 to 200 Hz, and the servo's share rises from 0.462 to 0.492 µVrms at tt and from 0.573 to 0.599 µVrms at fast_hot. The channel's total stays at 0.769 and 0.924 µVrms against 1.0. The share was already over its 0.45 µVrms row (Servo noise share: third attempt), and the resistor cannot be smaller without the spike returning, because R·Chp is fixed by the input path.
