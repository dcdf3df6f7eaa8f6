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
Still open. No bench file was changed. The slow_cold rows of ac_hg, ac_lg and stability still measure nothing.

- A single 1e18 H inductor between hpp and hpn, in place of the two holds to vmid, lets the servo's own common-mode loop set the output level. It solves the servo part but not the whole deck, and it has not been run through the benches at tt or fast_hot.
- A .nodeset on the OTA's booster, cascode and top nodes, taken from the temperature sweep, solves the channel without the servo. Whether a corner-independent set of start values does the same for the whole deck has not been tried.
