# Held-chopper benches: no operating point at slow_cold

## Failure
The ac_hg, ac_lg and stability benches find no operating point at slow_cold. Dynamic gmin stepping warns of a singular matrix at xservo.za, then gmin stepping, source stepping and the pseudo-transient all fail, and every node ends at nan. At tt the same decks converge by source stepping.

All figures below come from op-only copies of the slow_cold ac_hg deck of run build/h_r11/base_hg, with the chopper from its extracted layout and the other cells from their schematics. The default solver settings of the project were kept unless a line says otherwise.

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

## Fix
The held benches (ac_hg, ac_lg, stability) now find their operating point in two passes (`benches/lib/held_start.inc`).

- The servo outputs are tied to each other by one 1e18 H inductor in place of the two holds to vmid (`benches/lib/servo_dc.inc`), so the servo's own common-mode loop sets their level.
- The first pass adds 1 kΩ resistors beside the DC-loop inductors, and holds the servo outputs and the common-mode sense node cms at a copy of vmid through 1 kΩ. A pseudo-transient from zero (`optran 0 0 0 1u 2m 0`) then settles in 10 to 20 s, because the resistors close the loops that the inductors leave open during it.
- The second pass sets those resistors to 1e30 Ω and seeds Newton with .nodeset on 76 OTA and servo nodes at the first pass's values, leaving out the OTA's pseudo-resistor chains, which are still moving after 2 ms. The pseudo-transient is switched off for it, so a second pass that fails stops the run instead of landing on a false point.

Four attempts, each run on the slow_cold ac_hg deck, led to the third row below, which the benches use:

| first pass holds | seeded nodes | result |
|---|---|---|
| DC loops only, Newton and stepping before the pseudo-transient | all 86 | the first pass failed: the .nodeset defaults left it at nan before the pseudo-transient |
| DC loops and servo outputs, pseudo-transient only | 67 (no pseudo-resistor chains, no servo common-mode nodes) | second pass failed; cms had settled at 1.08 V against 0.545 V |
| as above, and cms | 76 | converged by true gmin stepping with the schematic OTA and array (build/held5_slow_cold); failed with the drawn OTA and array; cxp and cxn held as well broke the first pass at tt |
| as above, and the OTA's pseudo-resistor chains at a copy of vcm_in | 86 | converged by true gmin stepping on one slow_cold deck with the OTA's fingers merged (build/homo2), failed on the same deck with Magic's unmerged extraction (build/um_sc), and broke the first pass at tt in the sign-off run; taken out again |

The start is still not robust. Seeds that differed by 0.3 mV on the servo outputs decided between convergence and failure in op-only copies of the deck. A homotopy that raised the resistors a decade at a time with Newton at each step failed at its first step (1e4 Ω), so the difficulty is in Newton at this corner and not in the DC loops themselves.

The figures below are on the schematic OTA and array:

| Run (`signoff sim signoff/phachop.toml BENCH`) | slow_cold | tt | fast_hot |
|---|---|---|---|
| ac_hg, bw_hg (Hz) | 1,483 | 1,785 | 2,149 |
| ac_hg, noise_hg (µVrms) | 0.739 | 0.749 | 0.877 |
| ac_hg, servo share (µVrms) | 0.438 | 0.461 | 0.572 |
| ac_lg, bw_lg (Hz) | 16,208 | 19,507 | 23,367 |
| stability, loop_pm (deg) | 90.4 to 91.7 | 90.3 to 91.6 | 90.5 to 91.5 |
| stability, cmfb_pm (deg) | 86.1 to 89.5 | 85.8 to 88.5 | 85.5 to 88.4 |
| stability, servo_pm (deg) | 90.0 | 90.0 | 89.9 to 90.1 |

These come from the schematic with the chopper extracted (runs build/held5_slow_cold, build/held5_tt, build/held6_fh, build/held6_lg and build/held6_st). At tt and fast_hot they differ a little from those of the earlier benches (bw_hg 1,779 and 2,141 Hz, noise_hg 0.750 and 0.885 µVrms, servo share 0.462 and 0.583 µVrms), because the servo outputs now sit at their own common-mode level rather than at vmid.
