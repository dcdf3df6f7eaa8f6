# Held-chopper benches: no operating point at slow_cold

## Failure
The ac_hg, ac_lg and stability benches find no operating point at slow_cold. Dynamic gmin stepping warns of a singular matrix at xservo.za, then gmin stepping, source stepping and the pseudo-transient all fail, and every node ends at nan. At tt the same decks converge by source stepping.

With the chopper, the capacitor array and the OTA from their extracted layouts (Magic, one MOS a finger) the two-pass start below failed again at slow_cold in high gain (ac_hg, stability hg = 1), and on the crossings at ss_cold_high, ff_hot_low and ss_bcs (Crossings of the ranges, Figures).

The tests of the next section, up to its part on the drawn core, ran on op-only copies of the slow_cold ac_hg deck of run build/h_r11/base_hg, with the chopper from its extracted layout and the other cells from their schematics. The default solver settings of the project were kept throughout.

## Cause
The singular node is a symptom. RZA and RZB (rppd) meet their vmax limit on wild Newton iterates and za, a dead end at DC, loses its only conductance. With all rppd and rhigh instances replaced by linear resistors, the operating point still fails.

We found two separate problems, one in the servo and one in the OTA.

- **Servo output common mode.** A deck of the servo alone, with ideal references and bias current and the present holds (hpp and hpn each to vmid, sump and sumn to l1r), fails at slow_cold. It converges when the class-AB output stage is removed. The stage's sense node cms is set only by the back-to-back diode PMOS pseudo-resistors to hpp and hpn, and it sits 4.3 mV below them at slow_cold against 0.3 mV at tt. With both outputs held, the common-mode amplifier (MC1, MC2 to cd, cg, wa, wb) runs open loop from this femtoampere node.
- **OTA internal nodes.** A deck of the channel without the servo (hpcp and hpcn from a copy of vmid) also fails Newton, gmin and source stepping at slow_cold, while it converges by source stepping at tt. The pseudo-transient then reports success, but at a false point with both outputs at 3.4 mV, because the 1e18 H DC loops are open during it.

| Test (slow_cold, op only) | Result |
|---|---|
| Bias block alone | converges |
| Servo alone, present holds | fails |
| Servo alone, output stage removed | converges |
| Servo alone, one 1e18 H between hpp and hpn, sump and sumn held as now | converges (linear and rppd RZ) |
| Bias and servo, that single hpp-hpn inductor | converges by source stepping |
| Channel without servo | false point from the pseudo-transient, outputs at 3.4 mV |
| Channel without servo, DC sweep of temp from 27 to 0 °C | true point: outp = outn = 0.5875 V, vip = 0.1753 V, vcm_in = 0.1604 V |
| Channel without servo, .nodeset on the 28 OTA nodes from that sweep | converges directly |
| Same, .nodeset only on bias, CMFB, outputs or vcm nodes | fails |
| Same, .nodeset without the booster nodes (src, ncg, bt, bm, vref, vra) or without top_p, top_n | fails |
| Whole deck, single hpp-hpn inductor | fails |
| Whole deck, single hpp-hpn inductor, .nodeset on OTA and servo nodes | fails |
| Whole deck, DC sweep of temp from 27 °C | fails at its first point (ss, 1.1 V, 27 °C) |

At the true slow_cold point the OTA's output branch carries 0.385 uA against 3.72 uA in each input device. The branch current is the difference of the sinks and the pair, so the booster and cascode nodes move a long way for a small error in the pair, and Newton from the default start does not find them.

An op after a DC sweep starts again from scratch in ngspice, and so does the op inside each .ac and .noise, so a temperature sweep cannot serve as the first pass of a two-pass start.

### With the drawn core
These tests ran on op-only and first-pass-only copies of the ac_hg decks of runs build/heldop/r0_sc, r1_sc and x_ff_hot_low (under build/heldop/exp) and in bench runs under build/heldop, all on the extracted core (chopper, capacitor array and OTA drawn, the other cells from their schematics).

- **Seeds from a held point.** The second pass seeded 76 nodes. The OTA's pseudo-resistor chains, the bias block, the CMFB and the switched nodes of the array and cap_out started from ngspice's own guess, and the seeds came from a first pass that held the servo outputs and cms at vmid, 4.9 mV from cms's own level (0.5451 V against 0.5500 V). Seeding all 113 named nodes from that held first pass still failed Newton, gmin and source stepping. Seeding the same 113 nodes from a first pass without those holds converged by Newton in 20 iterations.
- **Half-supply .nodeset defaults.** ngspice starts the pseudo-transient from the .nodeset values, and the defaults were vdd/2. With them the 2 ms pseudo-transient of ac_hg ended in NaN at ff_hot_low with the inductors at 1 H (build/heldop/x_ff_hot_low), as the crossings' pseudo-transient had failed there with 1 EH, and at slow_cold the transient after it collapsed its step at 5.5 ms (build/heldop/r1_sc), while a copy without the .nodeset lines ran through. With the defaults at 0 both corners run through.
- **A slow servo start.** From the half-supply start, cms came up at 0.55 to 0.65 V while the servo outputs fell to about 50 mV, and at slow_cold they took about 4 s to recover, paced by the leakage of cms's pseudo-resistors. From zero the outputs end the 2 ms pseudo-transient 3 mV below their level and settle within about 2 s. Either way a first pass of 2 ms ends short of the operating point at slow_cold.
- **Finite inductors in the first pass.** We tried 1 H in place of 1 EH for the first pass, to spare the transient a 1 EH branch. It converged at the three corners, but at ff_hot_low the transient then crawled at 1.8 us steps with a 5 uV, 20 kHz ring on both outputs (50 ms took 3 minutes), where with 1 EH the whole first pass takes 17 s. The inductors stay at 1 EH.

## Fix
The held benches (ac_hg, ac_lg, stability) find their operating point in two passes (`benches/lib/held_start.inc`). The first pass ends at the circuit's own operating point, and the second starts Newton there.

- The first pass puts a 1 kΩ resistor beside each of the five 1 EH DC-loop inductors: the OTA inputs to their DC-loop sources, the servo outputs to each other, and the servo's integrating nodes to the copy of l1r. Resistors and inductors are both shorts at DC, so the settled first pass has the same operating point as the measured circuit. Nothing holds the servo outputs or cms any more.
- The .nodeset values are 0 during the first pass. A pseudo-transient from zero (`optran 0 0 0 1u 2m 0`) starts the circuit, and a transient (`tran 20m 20`) carries it on to 20 s, ten times what cms and the pseudo-resistor chains take to settle at slow_cold.
- The second pass sets the resistors to 1e30 Ω, seeds every named node of the core (113: outputs, OTA inputs, switched nodes of the array and cap_out, bias, OTA with its pseudo-resistor chains, CMFB and servo) with the end of the transient, and switches the pseudo-transient off, so a second pass that fails stops the run. Each .nodeset is released once the first iterations converge.

Every measured operating point of the runs below converged by Newton, with no gmin or source stepping in its log. signoff still notes that an operating point "converged only by ngspice's transient fallback", because the first pass is one; the measured analyses do not use it. A run takes about 30 s, of which the first pass is about 18 s.

Seeds that differed by 0.3 mV used to decide the outcome. We moved every one of the 113 seeds of an op-only slow_cold copy by a uniform random amount of up to 1, 3, 10 and 30 mV, four draws each (build/heldop/exp, fixed seeds): all 16 converged by Newton in 21 to 25 iterations.

Seven attempts, each tried first on the slow_cold ac_hg deck, led to the last row below, which the benches use:

| first pass holds | seeded nodes | result |
|---|---|---|
| DC loops only, Newton and stepping before the pseudo-transient | all 86 | the first pass failed: the .nodeset defaults left it at nan before the pseudo-transient |
| DC loops and servo outputs, pseudo-transient only | 67 (no pseudo-resistor chains, no servo common-mode nodes) | second pass failed; cms had settled at 1.08 V against 0.545 V |
| as above, and cms | 76 | converged by true gmin stepping with the schematic OTA and array (build/held5_slow_cold); failed with the drawn OTA and array; cxp and cxn held as well broke the first pass at tt |
| as above, and the OTA's pseudo-resistor chains at a copy of vcm_in | 86 | converged by true gmin stepping on one slow_cold deck with the OTA's fingers merged (build/homo2), failed on the same deck with Magic's unmerged extraction (build/um_sc), and broke the first pass at tt in the sign-off run; taken out again |
| DC loops and servo outputs to each other through 1 kΩ, no holds, half-supply .nodeset defaults, 2 ms pseudo-transient and a 10 s transient | 113 named nodes | tt converged with its figures unchanged (build/heldop/r1_tt); at slow_cold the transient's step collapsed at 5.5 ms (build/heldop/r1_sc) |
| as above, inductors at 1 H in the first pass, 20 s transient | 113 | converged at slow_cold, tt and fast_hot in ac_hg, ac_lg and stability (build/heldop/r2_*); at ff_hot_low ac_hg ended in NaN at the start and stability hg = 1 crawled for 5 minutes before we stopped it (build/heldop/x_ff_hot_low) |
| as the row before last, .nodeset defaults at 0, 20 s transient | 113 | converged by Newton at the three corners and at the five crossings, in every bench, with and without the wire loads (runs build/heldop/r3_* and x3_* without, r4_* and x4_* with) |

## Figures on the drawn core
All figures below are on the extracted core: the chopper, the capacitor array and the OTA from their extracted layouts (capacitance only), the CMFB, servo, cap_out and bias from their schematics with their estimated wire loads. They come from `signoff sim -j 2 signoff/phachop.toml BENCH --corner slow_cold,tt,fast_hot --out build/heldop/RUN`, with `--at hg=0,1` for stability, in runs r4_hg, r4_lg and r4_st.

| figure | slow_cold | tt | fast_hot |
|---|---|---|---|
| ac_hg, bw_hg (Hz) | 1,454 | 1,749 | 2,104 |
| ac_hg, noise_hg (µVrms) | 0.736 | 0.745 | 0.866 |
| ac_hg, servo share (µVrms) | 0.438 | 0.462 | 0.573 |
| ac_lg, bw_lg (Hz) | 15,927 | 19,154 | 22,959 |
| ac_lg, noise_lg (µVrms) | 3.835 | 3.730 | 3.876 |
| stability hg = 1, loop_pm, cmfb_pm, servo_pm (deg) | 90.44, 89.41, 89.99 | 90.37, 88.38, 89.99 | 90.49, 88.25, 90.08 |
| stability hg = 0, loop_pm, cmfb_pm, servo_pm (deg) | 91.73, 85.93, 90.00 | 91.66, 85.65, 90.01 | 91.54, 85.21, 90.09 |

The last clean-clone CI run had no wire loads. Against it, ac_hg reads the same to every printed digit at tt and fast_hot, ac_lg within 0.3 Hz of bandwidth and 0.0003 µVrms of noise, loop_pm and servo_pm within 0.0002 deg, and cmfb_pm 0.05 to 0.11 deg lower, as the wire loads alone move it (Wire loads: operating points lost in the channel benches, Failure). At slow_cold that run printed ac_lg, stability hg = 0, and cmfb_pm and servo_pm of hg = 1, and these compare the same way. The same benches without the wire loads (runs r3_hg, r3_lg, r3_st) read as that CI run, cmfb_pm included. The servo share misses its limit of 0.45 µVrms at tt and fast_hot, as before.

The crossings come from `signoff sim -j 2 crossings/crossings.toml ac_hg ac_lg stability --corner CORNER --out build/heldop/x4_CORNER`, on the same core:

| figure | ss_cold_high | ss_hot_low | ff_hot_low | ss_bcs | ff_wcs |
|---|---|---|---|---|---|
| ac_hg, bw_hg (Hz) | 1,486 | 1,412 | 2,070 | 2,082 | 1,493 |
| ac_hg, noise_hg (µVrms) | 0.713 | 0.818 | 0.863 | 0.740 | 0.770 |
| ac_hg, servo share (µVrms) | 0.428 | 0.462 | 0.550 | 0.467 | 0.474 |
| ac_lg, bw_lg (Hz) | 16,281 | 15,452 | 22,602 | 22,747 | 16,355 |
| ac_lg, noise_lg (µVrms) | 3.672 | 4.336 | 3.961 | 3.670 | 3.823 |
| loop_pm hg = 1, hg = 0 (deg) | 90.33, 91.68 | 90.44, 91.65 | 90.53, 91.52 | 90.41, 91.73 | 90.38, 91.58 |
| cmfb_pm hg = 1, hg = 0 (deg) | 88.39, 85.94 | 88.88, 85.51 | 88.34, 85.15 | 88.25, 85.08 | 88.61, 86.06 |
| servo_pm hg = 1, hg = 0 (deg) | 89.99, 90.00 | 90.00, 90.01 | 90.04, 90.05 | 89.99, 90.00 | 90.02, 90.03 |

ss_hot_low and ff_wcs, which converged before, read as in the crossings record apart from the same shift of cmfb_pm. The servo share misses 0.45 µVrms at ss_hot_low, ff_hot_low, ss_bcs and ff_wcs. The record itself has not been rerun with `make crossings`.

## Figures on the schematic OTA and array
These are the earlier figures, from the schematic with the chopper extracted (runs build/held5_slow_cold, build/held5_tt, build/held6_fh, build/held6_lg and build/held6_st), with the third start in the table above:

| Run (`signoff sim signoff/phachop.toml BENCH`) | slow_cold | tt | fast_hot |
|---|---|---|---|
| ac_hg, bw_hg (Hz) | 1,483 | 1,785 | 2,149 |
| ac_hg, noise_hg (µVrms) | 0.739 | 0.749 | 0.877 |
| ac_hg, servo share (µVrms) | 0.438 | 0.461 | 0.572 |
| ac_lg, bw_lg (Hz) | 16,208 | 19,507 | 23,367 |
| stability, loop_pm (deg) | 90.4 to 91.7 | 90.3 to 91.6 | 90.5 to 91.5 |
| stability, cmfb_pm (deg) | 86.1 to 89.5 | 85.8 to 88.5 | 85.5 to 88.4 |
| stability, servo_pm (deg) | 90.0 | 90.0 | 89.9 to 90.1 |

At tt and fast_hot they differ a little from those of the benches before the two-pass start (bw_hg 1,779 and 2,141 Hz, noise_hg 0.750 and 0.885 µVrms, servo share 0.462 and 0.583 µVrms), because the servo outputs sit at their own common-mode level rather than at vmid.
