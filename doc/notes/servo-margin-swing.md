# Servo range margin from the measured swing

## Failure
servo_margin took the settled servo outputs against a fixed 0.15 V inside either rail. At 1.1 V that is 0.55 − 0.15 − 0.375 = 25 mV whatever the class-AB stage can do, so the row read 25.29 mV at slow_cold by construction. With the charge-path resistor in (Servo charge at the chopper edges) the settled outputs moved out, and the same sum fell to 23.2 mV. The output common mode was set by a pair of 0.5 × 1 µm, about 5.5 mV sigma a device by the kit's 3.9 mV·µm, and no servo bench ran mismatch samples.

## Swing
servo_hg now runs an unloaded copy of the servo on a bias block of its own, in a deck apart from the channel's (the note Servo bench run time). A bench loop drives the copy's integrating nodes apart around its reference follower so that its differential output follows a swept source, and a DC sweep reads each output's incremental gain from xa − xb. An output's limit is where that gain has fallen to half of its value at the centre. The margin is the smaller distance of the settled outputs (cresp, cresn, averaged over the measured run) from those limits.

| corner | supply (V) | swing (V) | settled outputs at vos = +0.3 V (V) | margin (mV) |
|---|---|---|---|---|
| slow_cold | 1.1 | 0.098 to 0.995 | 0.181, 0.931 | 64.0 |
| tt | 1.2 | 0.107 to 1.082 | 0.219, 0.969 | 111.6 |
| fast_hot | 1.3 | 0.135 to 1.147 | 0.263, 1.013 | 128.3 |

The runs are build/servo_work/b1_slow_cold, b1_tt and b2_fh_p. At vos = −0.3 V the slow_cold run gives 64.9 mV (b2_sc_m). The class-AB stage swings to within about 0.1 V of either rail before its gain halves, so the fixed 0.15 V was pessimistic by some 40 mV a side.

## Output common mode
The pair MC1, MC2 is now 2 × 4 µm (about 1.4 mV sigma a device). Its gate sits on the sense node cms, which the back-to-back diodes from each output feed with tens of gigaohms at slow_cold, and the larger gate's tunnelling current alone moved the output common mode by +14 mV there. The diodes are now 2 µm wide instead of 0.5 µm, which takes that back to zero. Common-mode error of the unloaded copy at the centre of the sweep (build/servo_work/swing2, a DC deck of the copy alone):

| variant | slow_cold (mV) | tt (mV) | fast_hot (mV) |
|---|---|---|---|
| pair 0.5 × 1 µm, diodes 0.5 µm (before) | +1.1 | −6.4 | −11.0 |
| pair 2 × 4 µm, diodes 0.5 µm | +13.9 | −4.8 | −10.7 |
| pair 2 × 4 µm, diodes 2 µm (taken) | 0.0 | −6.0 | −10.7 |

The wider diodes load the outputs at fast_hot and take about 7 mV off each end of the swing there, where the margin is largest. The remaining −6 to −11 mV at tt and fast_hot is the same for every pair size, so it does not come from the pair's gate.

## Status
The three fixed-seed samples at slow_cold (vos = +0.3 V) in the Servo sweep give gain shifts of 0.084 to 0.088 dB and steps of 10.9 to 12.5 mV, but their margins were taken at gmin 1e-12 and are not valid (see that table's caveat). servo_hg has not yet been rerun for them with the swing at gmin 1e-15.

With the copy in its own deck, every corner's run at ±0.3 V gives its margin: 65.4 mV at slow_cold, 111.7 mV at tt and 128.3 mV at fast_hot (runs build/coord/shg6_*, the note Servo bench run time).
