# Wire loads: operating points lost in the channel benches

The bias, CMFB, cap_out and servo blocks are simulated from their schematics, so each carries estimated wire capacitance to vss on the nets whose routes are long or whose nodes are high impedance. Each load is sized at 0.1 fF/um of Metal2, from the kit's area and fringe terms for a 0.2 um wire with one neighbour, over the route it stands for. The loads are dropped once a block is drawn.

| block | load | value | route |
|---|---|---|---|
| bias | Cwire_ib_ota | 20 fF | about 200 um to the OTA's tail reference diode |
| bias | Cwire_ib_cmfb | 25 fF | about 250 um to the CMFB's reference diode |
| bias | Cwire_ib_servo | 40 fF | about 400 um into the servo's bias row |
| bias | Cwire_vcm_out | 100 fF | about 1 mm trunk to the array's range switches, the CMFB, cap_out and the servo |
| bias | Cwire_vcm_in | 25 fF | about 250 um to the OTA's pseudo-resistors |
| cmfb | Cwire_vcmfb | 15 fF | about 150 um to the gates of the OTA's common-mode sinks |
| cap_out | Cwire_hg, Cwire_hg_n | 30 fF each | about 300 um across both halves to the switch gates |
| servo | Cwire_sump, Cwire_sumn | 20 fF each | about 200 um from the C_int top plates to the pair gates and the T-switch |
| servo | Cwire_xa, Cwire_xb | 40 fF each | about 400 um over the drain straps of M1 and M2 to RZ and the output gates |

The outputs, hgp, hgn, hpp, hpn, vmid and the bias lines inside each block carry no load, because a designed capacitor or a large gate on the same net dwarfs the wire. The CMFB's inner nets span a few tens of micrometres.

## Failure
With the loads in, four runs on the benches of the last commit that converged before find no operating point:

- channel, modes, and power with hg = 1, all at tt. Dynamic gmin stepping, true gmin stepping and source stepping fail, and the pseudo-transient then stops with "timestep too small". Power was run in full. Channel and modes were run as op-only copies of the clean-clone CI decks, cut after their first 2 us (build/wire/opprobe), where the same copies without the loads converge.
- stability at fast_hot in high gain. The first pass of the two-pass start (a pseudo-transient from zero) stops with "timestep too small" at node spr.

Every figure that was still measured moved far less than its margin to the limit. The largest shift is 0.11 degrees of CMFB phase margin. The runs are listed below. The bias, CMFB, cap_out and servo come from their schematics, and the choppers, the array and the OTA from their extracted layouts. "before" is the same tree without the new loads.

| bench, corner | figure | before | with the loads | runs |
|---|---|---|---|---|
| stability, tt, hg = 0 | loop, cmfb, servo PM (deg) | 91.657, 85.752, 90.006 | 91.657, 85.647, 90.006 | build/wire/before_st_tt, build/wire/st_tt |
| stability, tt, hg = 1 | loop, cmfb, servo PM (deg) | 90.367, 88.434, 89.992 | 90.367, 88.378, 89.992 | as above |
| stability, slow_cold, hg = 0 | loop, cmfb, servo PM (deg) | 91.729, 86.039, 90.000 | 91.730, 85.933, 90.000 | build/wire/before_st_sc, build/wire/st_sc |
| stability, slow_cold, hg = 1 | all | no operating point | no operating point | as above |
| stability, fast_hot, hg = 0 | loop, cmfb, servo PM (deg) | 91.542, 85.317, 90.085 | 91.542, 85.211, 90.085 | clean-clone CI run of the same commit, build/wire/st_fh |
| stability, fast_hot, hg = 1 | loop, cmfb, servo PM (deg) | 90.493, 88.311, 90.082 | no operating point | as above |
| startup, slow_cold, both ramps | iref (uA) | 0.2075 | 0.2075 | build/wire/before_su_sc, build/wire/su_sc |
| startup, fast_hot, both ramps | iref (uA) | 0.3190 | 0.3190 | build/wire/before_su_fh, build/wire/su_fh |
| gain_hg, tt | gain (dB) | 39.3407 | 39.3406 | build/wire/before_gain_tt, build/wire/gain_tt |
| power, tt, hg = 1 | power (uW) | 17.904 | no operating point | build/wire/before_pw_tt, build/wire/pw_tt |
| power, tt, hg = 0 | power (uW) | 17.908 | 17.908 | clean-clone CI run of the same commit, build/wire/pw_tt_lg |

## Cause
The loss is numerical, not a change in the circuit's DC state, which a capacitor cannot move.

- The power deck with hg = 1 still fails with every new load set to 1e-30 F (build/wire/bisect/allzero), and so does the channel deck at tt (build/wire/side/zero_channel_tt). Only the new matrix entries remain, so the pivot order of the sparse solver decides the outcome.
- The power deck converges with the loads of any one block alone, and with all loads except those of the bias or except xa and xb (build/wire/bisect).
- Seeded by .nodeset with the operating point of the deck without the loads, the power deck with them converges at once (build/wire/side/ns_after).
- The stability deck at fast_hot converges with the loads of any one block alone and with all loads at 1e-30 F, and its phase margins then match the run without them within 0.06 degrees (build/wire/bisect_st).

The three channel benches that fail share one operating-point aid, which holds hpp and hpn each at a copy of vmid until 1 ns. "Held-chopper benches: no operating point at slow_cold" found that this hold leaves the servo's output common-mode amplifier open loop from its femtoampere sense node cms, and the held benches replaced it with one tie between the two outputs. Op-only copies of the channel benches with that single change, a bench switch from hpp to hpn that opens with the others, converge with all the loads (build/wire/side/diag_hpx_*):

| deck with the loads | aid as now | hpp tied to hpn |
|---|---|---|
| power, tt, hg = 1 | fails | dynamic gmin stepping |
| power, tt, hg = 0 | dynamic gmin stepping | dynamic gmin stepping |
| channel, tt | fails | dynamic gmin stepping |
| channel, fast_hot | dynamic gmin stepping | dynamic gmin stepping |
| channel, slow_cold | fails, as without the loads | pseudo-transient |
| modes (with its logic), tt | fails | dynamic gmin stepping |

The full power run with the tie reads 17.908 uW at tt with hg = 1, with and without the loads (build/wire/side/fix_power_after, fix_power_before). Whether the slow_cold channel point from the pseudo-transient is the true one was not checked.

A 1 us instead of 100 ns step for the channel benches' pseudo-transient did not help (build/wire/side/pw_optran1u, optran1u_channel_tt, optran1u_modes_tt).

## Fix
The loads stay, because the specification asks for them on every schematic, and removing or shrinking one to regain convergence would hide the fragility rather than cure it.

The aid of the channel benches with their logic (channel, power, benches/lib/oploop_channel.inc) now ties the servo outputs to each other in place of holding each at vmid, as the held benches do (Channel bench: no operating point at slow_cold). With the benches of the present working tree, where the held start has been reworked and modes runs the core without its logic, stability at fast_hot converges with the loads (build/wire/now_st_fh: 90.493, 88.253 and 90.082 degrees in high gain) and so does modes at tt (build/wire/gen_now_before and gen_now_after: worst error 0.660 dB without the loads and 0.6595 dB with them). Power with hg = 1 at tt still fails there (build/wire/now_pw_tt), because its aid is unchanged. Channel at tt shares that aid and was not rerun on the working tree.
