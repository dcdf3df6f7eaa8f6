# Servo offset bench stops at vos = +300 mV

## Failure
servo_hg at tt with vos = +0.3 V stops with "timestep too small", always on a c2 rise (a multiple of 25 µs plus 12.55 µs, where d1 also falls), on node xota.pr_n1 (inside the OTA's input pseudo-resistor chain) or on the bench aid's node opp. vos = −0.3 V runs to the end at tt. Runs on the current servo (first-stage CM sink at 0.1 µA):

| run (servo_hg, tt, vos = +0.3 V) | result | wall time |
|---|---|---|
| signoff sim, chgtol 1e-15 (the project's options) | stops at 2.888 ms of the offset run | |
| chgtol 1e-16 | stops at 0.588 ms of the search | |
| reltol 5e-4 | stops at 0.713 ms and 2.538 ms | |
| tmax 0.1 µs | stops at 2.688 ms; vg_step 5.6 mV, margin 67 mV printed before it | 742 s |
| method = trap | runs: vg_step 9.9 mV, margin 67.7 mV, gain shift 1.17 dB | 669 s |
| the sign-off run, project options (build/signoff/phachop) | vos = +0.3 V runs (shift 0.006 dB, step 8.5 mV, margin 70.8 mV); vos = −0.3 V stops at 0.788 ms of the last run, the reference at vos = 0, after its offset run printed 8.6 mV and 70.8 mV | |
| tmax 1 µs in every run of the deck (signoff sim, build/tt10) | runs: vg_step 9.5 mV, margin 66.5 mV, gain shift 0.56 dB; vos = −0.3 V then stops at 2.013 ms | |

With the earlier servo, whose first stage had not settled in the operating point (see servo-first-stage-cm-slew.md), the same deck ran at tt and printed a shift of 0.16 dB, a step of 8.8 mV and a margin of 71 mV.

## What the run shows
A copy that saves the input nodes up to the stop shows that every chopper edge drives the OTA's virtual ground far from its level for a few hundred nanoseconds: vip and vin reach −0.17 V and +0.63 V, the Cin plates 0.04 V and 1.09 V, and the electrode-side nodes inp and inn 0.07 V and 1.04 V. The servo's charge arrives through CH_hp from the 92 pF reservoir in a few nanoseconds, while the electrode charge comes through 10 kΩ and CH_in in about 100 ns, so the two cancel only after the input path settles. At −0.17 V the hv NMOS pseudo-resistors at vip and vin are driven hard on, and the stop is on a node inside that chain. One microsecond after the edge the step is back under 10 mV.

## Status on the schematic core
Not fixed. servo_offset, servo_vg_step and servo_margin have no value at vos = +0.3 V, and are listed in signoff/pending. The runs that finish are not used as figures: the shift at +0.3 V reads 0.56 dB with gear and tmax 1 µs and 1.17 dB with trap, against 0.17 dB at −0.3 V, so it has not been separated from the integration, and the trap run takes 11 minutes. With tmax 1 µs the modes bench, which then ran the logic as transistors, also lost its operating point, so every bench kept tmax 0.25 µs until the CPU budget moved them to 0.5 µs. A series resistance between Cres and CH_hp that matches the input path's time constant would shrink the spike, but 25 kΩ adds about 0.1 µVrms of white noise at the input, so it is not taken without the noise budget's room.

## With the drawn core
With the chopper, the capacitor array and the OTA simulated from their extracted layouts (first clean-clone CI run with them), the search run at tt and vos = +0.3 V stops at 0.74 ms at node opp, and at slow_cold both signs stop in the measured run, at 2.01 ms (vos = −0.3 V) and 2.74 ms (+0.3 V). There the settled servo outputs sit at 0.175 and 0.919 V, 25 mV inside the class-AB stage's swing. tt at −0.3 V and fast_hot at either sign run through, with shifts of 0.05, 0.06 and 0.15 dB and virtual-ground steps of 8.2 to 10.4 mV.


## Bench aids that followed the outputs
The search run at fast_hot, vos = +0.3 V, stopped at 0.188 ms at node opp once the benches moved to tmax 0.5 µs. opp is the output of the bench's B-source copy that closes the OTA's DC loop for the operating point (benches/lib/oploop_core.inc). Its switch is open from 1.5 ns, but the copy kept following outn through every chopper edge. On copies of that run (build/cpu/servo_p): tmax 0.25 µs and itl4 = 40 both stopped at the same edge; the copies multiplied by a control that falls to zero after the switches open ran through (shift 0.027 dB, step 8.3 mV, margin 116 mV). The copies now fall to zero 2 ns after their switches open. With that, tt and fast_hot run at both signs, and slow_cold at +0.3 V. Holding the servo outputs hpset apart from each other instead of each at its level around vmid, as the held benches tie them, stopped the same fast_hot search at 5.6 µs (node spr, build/cpu/t2_svfh), so the transient benches keep the two holds.

## Slow_cold at −0.3 V
The measured run at slow_cold, vos = −0.3 V, still stops at 2.0126 ms, on a c2 rise, node xdut.vcm_in, when it runs for 2.5 ms (build/cpu/sv_sc_m). A copy of that deck that also saved the input nodes shows what every edge does there: the electrode-side nodes inp and inn swing by half a volt, vip rises to 0.52 V and vin falls to −0.25 V for about 100 ns, so the junctions of the hv pseudo-resistors at vin conduct. The servo's charge arrives through CH_hp from Cres in nanoseconds, the electrode's through 10 kΩ and Cin in about 100 ns.

| run (servo_hg, slow_cold, vos = −0.3 V) | result |
|---|---|
| measured run 2.5 ms, as before (build/cpu/sv_sc_m) | stops at 2.0126 ms; margin 25.37 mV printed |
| measured run 2 ms, as the bench now runs for the CPU budget (build/cpu/sv2_sc_m) | runs: shift 0.659 dB, step 12.1 mV, margin 25.37 mV |
| 2.5 ms with 25 kΩ in series between each servo output and CH_hp (ideal resistors, a copy of the deck) | runs: shift 0.058 dB, step 11.5 mV, margin 23.2 mV |

The 2 ms window ends before the edge where the longer run stops, so the stop is not fixed: it is listed in signoff/pending. The series resistor matches the servo's charge to the electrode's (25 kΩ · Chp ≈ 10 kΩ · Cin), and with it the gain shift at slow_cold falls from 0.66 to 0.06 dB, so most of that shift is charge lost through the forward-biased junctions at vin. It also takes away the charge that those junctions lost, so the settled servo outputs move out to hp_v = 0.748 V and the margin falls under its 25 mV row. A servo with more swing at slow_cold is needed before the resistor can go in; its thermal noise would add about 0.11 µVrms at the input (8 nV/√Hz over 200 Hz).

## With the wire loads
With estimated wire loads on the bias, CMFB, cap_out and servo schematics, fast_hot at vos = +0.3 V stops again in the measured run at 0.1876 ms, on the c2 rise where it stopped before the copies fell to zero, now at node xdut.vcm_in (build/cpu/w_sv_fh_p). tt at −0.3 V and slow_cold at both signs run (build/cpu/w_sv_tt_m, w_sv_sc_p, w_sv_sc_m: shifts 0.035, 0.476 and 0.687 dB, margins 70.7, 25.29 and 25.37 mV). On copies of the measured run alone: tmax 0.25 µs stopped at the same edge, and chgtol 1e-14 or abstol 1e-11 ran past it. chgtol 1e-14 in the deck then stopped the full bench at 87.6 µs at fast_hot and slow_cold and at 0.738 ms at tt (build/cpu/c_*), so it was not kept. The stop stays listed in signoff/pending. In the clean-clone CI run of f824bbf the tt run at +0.3 V stopped as well, in its search at 87.6 µs on a c2 rise (node xdut.vcm_in), so with the loads both +0.3 V runs at tt and fast_hot give no value.
