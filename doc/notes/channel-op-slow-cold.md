# Channel bench: no operating point at slow_cold

## Failure
With the OTA, the capacitor array and the chopper simulated from their extracted layouts (Magic, capacitance only), the channel bench found no operating point at slow_cold. Newton, dynamic and true gmin stepping and source stepping failed, the 2 ms pseudo-transient then stopped with "Transient op failed, timestep too small", and the transient stopped at its initial timepoint with every node at nan (build/chop/repro). At tt and fast_hot the same deck ran.

Once the bias, CMFB, cap_out and servo schematics carried their estimated wire loads, the channel bench and the power bench with hg = 1 lost their operating point at tt as well (Wire loads: operating points lost in the channel benches).

The tests below are op-only copies of the slow_cold deck, on the same netlists, with the project's solver settings and gmin = 1e-15. Those in build/chop/exp are without the wire loads and those in build/chop/exp2 with them. Each copy stops after a transient of a few microseconds, so that the operating point is reached through `tran` as in the bench.

## What the runs show
The logic does not break the true operating point. With chop_ctrl replaced by ideal controlled sources, Newton, gmin and source stepping still fail at slow_cold. The analog core with the logic's outputs from bench sources (the gain_hg deck) fails them too, and its slow_cold runs (for example build/cpu/gain_hg) reach their operating point through the pseudo-transient, not by dynamic gmin stepping.

What the logic breaks is the pseudo-transient. It starts from the last iterate of the failed source stepping, and at slow_cold the clock drivers of chop_ctrl did not survive that start.

| Copy of the slow_cold deck, without the wire loads (build/chop/exp) | Pseudo-transient |
|---|---|
| As the bench: `optran 1 1 1 100n 2m 0` (full_tr_pt) | fails after 15 s, every node at nan |
| Same, run by `op` instead of `tran` (full_op_pt) | converges at outp = outn = 0.58846 V and vip = vin = 0.17630 V |
| chop_ctrl as ideal sources (src_tr_pt) | converges, same point |
| Tie cell as an ideal tie (v_tie) | fails |
| All drivers ideal, flops and tie cell as transistors (v_drv) | converges, same point |
| c1, c1_n, c2, c2_n drivers ideal, d1 and d2 as transistors (v_drvc) | converges, same point |
| Starting from the leftovers of source stepping only (v_001) or of gmin stepping only (v_110) | fails |
| Starting from zero: `optran 0 0 0 100n 2m 0` (sc_000, v_orig000) | converges, same point |
| Starting from zero with 1 µs steps: `optran 0 0 0 1u 2m 0` (sc_000_1u) | fails in its first steps |

A start from zero is not safe either. Its first step is a hundredth of the pseudo-transient's step, and the supply is at its full value from that step on.

- At tt and fast_hot, a start from zero with 100 ns steps fails in its first steps (tt_000, fh_000, tt_ramp100n, fh_ramp100n). With 10 ns steps at tt it was still running after 90 s (tt_000_10n). We stopped it there, since 2 ms at 10 ns would take about 20 minutes.
- chop_ctrl alone at tt fails the same way, and so does a deck of one reset flop driving two sg13g2_inv_2 in a chain (small.inc). That deck fails with 100 ns and 1 µs steps and runs with 10 ns steps. In a transient of it from zero with 0.1 ns steps (`uic`, sm_uic), the three logic nodes we printed sat between 0.67 and 0.71 V after the first 0.5 ps, as the supply step divides across the junction and gate capacitances. The gates then start at their highest gain, and we take it that a first step of 1 ns or more is too long for Newton from there.

As far as we read ngspice's source, the pseudo-transient retries a failed step at an eighth of its length from the iterate that failed, without going back to the last good point, so a first step that diverges is not repaired by shorter steps. The step falls below its minimum (10⁻¹¹ of the transient's maximum step, 5·10⁻¹⁸ s here) and the run stops. The same pseudo-transient survived when it was run by `op`, whose minimum step we did not look up.

The ramp time of `optran` ramps no source in this ngspice (ngspice-45). An RC deck gave 1.0376 V at the end of a 100 µs pseudo-transient with and without a 100 µs ramp, and a PWL supply stays at its value at t = 0 throughout. Its only effect is that the pseudo-transient starts from zero, solved once with every source at zero, whatever the stepping before it left. The ramped attempts made before (`optran 1 1 1 1u 2m 200u`, `optran 0 0 0 1u 2m 200u`) were therefore starts from zero with a 10 ns first step, which fail at slow_cold as sc_ramp1u does.

With the wire loads, tying the servo outputs to each other instead of holding them at vmid brings back the true operating point at tt and fast_hot (build/chop/exp2, tt_hpx and fh_hpx, both by dynamic gmin stepping). At slow_cold the pseudo-transient then converges from zero (sc_hpx) and also from the stepping's leftovers (sc_hpx_old), both at outp = 0.58848 V and vip = 0.17632 V. The power bench with the wire loads and the vmid holds converged from zero at slow_cold with hg = 1 (build/chop/pw_sc1, 13.097 µW, a corner at which the power row is not judged). On the three slow_cold decks we tried (channel without the loads and with the vmid holds, power with the loads and the vmid holds, channel with the loads and the tie), the start from zero converged every time. The start from the leftovers failed on the first and converged on the third.

## Cause
At slow_cold, Newton, gmin and source stepping find no operating point of the analog core, with or without the logic. Held-chopper benches: no operating point at slow_cold traces the same failure in the held decks to the OTA's internal nodes and the servo's common mode. The channel bench then depends on the pseudo-transient. That began at the last iterate of the failed source stepping, and from there the first steps with chop_ctrl's large clock drivers (sg13g2_buf_8 and sg13g2_inv_8 on c1, c1_n, c2 and c2_n) diverged and never recovered. Whether the first steps of a pseudo-transient converge depends on where it starts and on its first step, so the slow_cold start depended on luck.

The aid that held hpp and hpn each at a copy of vmid left the servo's common-mode loop open from its sense node, as in the held benches. We take that for what made the true operating point at tt fragile enough for the wire loads to lose it, since tying the outputs to each other brings it back. Held at vmid, the servo outputs also started 11 mV away from their own level at fast_hot and drifted back over the first 50 µs, while tied they start where they stay.

## Fix
- `benches/lib/oploop_channel.inc` ties hpp to hpn through one bench switch, in place of the two holds at vmid. The servo's own common-mode loop sets their level, as in the held benches. The OTA's loop switches and the integrator-input holds are unchanged.
- `benches/channel.sp` and `benches/power.sp` use `optran 1 1 1 100n 2m 2m`. Newton and the stepping run first as before, so tt and fast_hot keep their true operating point. Where those fail, the nonzero ramp time makes the pseudo-transient start from zero, and the 100 ns step keeps its first step at 1 ns. The ramp time equals the length, so the source factor ends at 1.
- The aids open at 3 ns instead of 1 ns, for numerical reasons only. With the tie and 1 ns, the fast_hot run stopped with "timestep too small" at 62.4477 µs (build/chop/ch_fh2). That is the ph1 fall at which the master latch of the second reset flop first changes state. With 2 ns it ran through but read 38.874 dB (build/chop/ch_fh3). A copy cut at 0.6 ms that saved the logic (build/chop/fhx, g3) shows both range flops, lg_sync_0 and lg_sync_1, rising at the ph1 fall at 512.45 µs with hg at vdd and falling back at 537.45 µs. That is the range glitch of Channel bench: output dips every 0.65 ms, and its dip of about 0.3 mV was still recovering when the read window opened at 0.6 ms. With 3 ns the run is clean (build/chop/fhx, a3n: 39.4615 dB). Releasing rst_n at 15 µs with the aids at 1 ns was clean too (r15: 39.4517 dB). Nothing in the circuit differs between these starts, so both failures are numerical and the 3 ns only moves the run off them.

Every aid is open from 4 ns on, long before the read window.

Runs with the extracted OTA, array and chopper, and the other analog cells and chop_ctrl's cells from their schematics:

| Run (`signoff sim signoff/phachop.toml ...`) | Wire loads, servo aid, aids open at | Operating point | Figure | Wall time |
|---|---|---|---|---|
| channel --corner slow_cold (build/chop/ch_sc1) | none, vmid holds, 1 ns | pseudo-transient from zero | gain_db 39.321 dB | 8 min 33 s |
| channel --corner tt (build/chop/ch_tt1) | none, vmid holds, 1 ns | dynamic gmin stepping | gain_db 39.395 dB | 6 min 15 s |
| channel --corner fast_hot (build/chop/ch_fh1) | none, vmid holds, 1 ns | dynamic gmin stepping | gain_db 39.433 dB | 6 min 47 s |
| power --corner tt (build/chop/pw_tt1) | loads, vmid holds, 1 ns | hg = 0 by dynamic gmin stepping, hg = 1 none | 17.903 µW at hg = 0, hg = 1 not measured | |
| channel --corner slow_cold (build/chop/ch_sc2) | loads, tie, 1 ns | pseudo-transient from zero | gain_db 39.290 dB | 8 min 32 s |
| channel --corner tt (build/chop/ch_tt2) | loads, tie, 1 ns | dynamic gmin stepping | gain_db 39.384 dB | 6 min 7 s |
| channel --corner fast_hot (build/chop/ch_fh2) | loads, tie, 1 ns | dynamic gmin stepping | stopped at 62.4477 µs | |
| channel --corner slow_cold (build/chop/ch_sc3) | loads, tie, 2 ns | pseudo-transient from zero | gain_db 39.295 dB | 7 min 56 s |
| channel --corner fast_hot (build/chop/ch_fh3) | loads, tie, 2 ns | dynamic gmin stepping | gain_db 38.874 dB, range glitch | |
| channel --corner slow_cold (build/chop/ch_sc4) | loads, tie, 3 ns | pseudo-transient from zero | gain_db 39.328 dB | 8 min 5 s |
| channel --corner tt (build/chop/ch_tt4) | loads, tie, 3 ns | dynamic gmin stepping | gain_db 39.385 dB | 6 min 2 s |
| channel --corner fast_hot (build/chop/ch_fh4) | loads, tie, 3 ns | dynamic gmin stepping | gain_db 39.462 dB | 6 min 10 s |
| power --corner tt (build/chop/pw_tt4) | loads, tie, 3 ns | dynamic gmin stepping, both ranges | power_uw 17.907 µW at hg = 0 and at hg = 1 | 1 min 37 s and 1 min 35 s |

The wall times were taken with other simulations sharing the machine. The row's limits are 39 to 41 dB for the channel and at most 20 µW for power. The last four rows are the benches as they now stand. Their tt and fast_hot figures are within 0.012 dB of the 39.39 and 39.45 dB that the bench read at those corners before these changes. At slow_cold the figure moved between 39.290 and 39.328 dB with the opening time alone, in runs without a dip, so the slow_cold read carries about 0.04 dB from the start. The period means of the three channel runs show no dip of the range glitch's kind (largest change apart from the tone 0.007 mV). All figures are from the extracted OTA, array and chopper with the other cells from their schematics, not from a sign-off run.

## Still open
The start is not robust, at slow_cold nor at the clock edges after it.

- From zero, a 1 ns first step converges at slow_cold and fails at tt and fast_hot, and a 10 ns first step fails at slow_cold. A change in the netlist can tip it again. A robust start needs either a true operating point at slow_cold, such as the held benches' two-pass start, or a pseudo-transient whose first steps are short and whose later steps are not, which `optran` does not offer.
- The range glitch and the stop at a ph1 fall come and go with changes that leave the circuit as it was. The 3 ns opening time was found by trying, on fast_hot alone, and can lose its luck with the next change to the netlist.
