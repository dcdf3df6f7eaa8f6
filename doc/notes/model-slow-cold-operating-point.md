# Channel model: no block operating point at slow_cold

## Failure
At slow_cold the model bench gave no figure, so dr_hg and model_noise failed there. The OTA transfer-curve deck (bias, OTA and CMFB blocks, two copies) found no operating point by Newton, gmin stepping or source stepping, and ngspice fell back to its transient operating point at the first point of every sweep half and again at each following point. Each fallback costs seconds, so the sweep would have run for many minutes. The bench stops a block deck as soon as its log shows the fallback and exits non-zero with the deck's name.

The fallback's point is false. In one run it left the bias core dead (nb at 0.18 V, ib_ota at 1.088 V, outputs at the reference with no current), so a curve taken from it would describe a dead OTA.

## What was tried
| Test (slow_cold) | Result |
|---|---|
| ITL1 and ITL2 of 2000 on the sweep | every point still falls back |
| gmin 1e-12 on the sweep | every point falls back, the core stays dead |
| OTA noise deck with vcm_in from an unloaded copy | Newton converges to nan on every bias node |
| pseudo-transient (optran) of 2 ms before the operating point | fails, time step too small |
| 1 ms transient with a 10 µs supply ramp | the start-up runs the core (ib_ota 0.613 V, vcm_in 0.160 V) |
| .nodeset on every node from the end of that transient, then the sweep | every point still falls back |
| 10 s transient with the ramp | stops at 1.5 ms, time step too small at the bias node nb |
| DC sweep of the temperature from 27 °C to 0 °C | falls back at every step, the core dead at 27 °C already (ss, 1.1 V) |
| .nodeset on every named block node from the channel's own operating point | OTA curves, OTA noise and servo noise converge by Newton; the servo drive sweep still fails (singular matrix at za, then the fallback) |
| as above, servo drive sweep at the project's reltol of 1e-3 instead of its own 1e-6 | every deck converges by Newton |

## Cause
The block decks started Newton from ngspice's default guess. At slow_cold the OTA's output branch carries about a tenth of each input device's current, so its booster, cascode and pseudo-resistor nodes sit far from any such guess, and the fallback drops the bias core into its zero-current state (Held-chopper benches: no operating point at slow_cold, Cause). A 1 ms transient leaves the pseudo-resistor chains unsettled, so seeds taken from it are no better.

The servo drive sweep also ran with reltol at 1e-6. With the outputs held at vmid ± 0.375 V, its iterates went wild and the rppd at za lost its conductance, as in the channel. At reltol 1e-3 the seeded deck converges by Newton. The tight tolerance bought no accuracy: the node currents carry a residue of about 30 fA about a smooth curve at either setting (tt, both seeded).

## Fix
- The noise estimate runs first, beside the chopper deck. Its held two-pass start ends at the channel's own operating point, and one more Newton operating point from the same seeds is written out with every node voltage.
- Every block deck is seeded with .nodeset from that point. Each node of its bias, OTA, CMFB and servo instances takes the value of the same node in the channel, and each net on their ports takes the value of the channel's net on the same port. Nets that a voltage source sets are left alone.
- The .nodeset is released once the first iterations converge, so the point found is the block deck's own. A block deck that still needs the transient fallback stops the bench as before, and a channel point with a non-finite node gives no figure.
- The servo drive sweep runs at the project's reltol.

Every block deck now converges by Newton with no gmin or source stepping at slow_cold, tt and fast_hot. A corner takes 25 to 38 s, of which the noise estimate is most.

## Figures
From `signoff sim signoff/phachop.toml model --corner CORNER` with the chopper, the capacitor array and the OTA from their extracted layouts and the other cells from their schematics (runs build/model2_work/sc2, tt2 and fh2; `make model-records` gave the same figures in build/model_records):

| figure | slow_cold | tt | fast_hot |
|---|---|---|---|
| dr_hg_db (dB) | 76.17 | 76.65 | 75.79 |
| noise_uvrms, model (µVrms) | 0.749 | 0.759 | 0.905 |
| noise_transistors_uvrms (µVrms) | 0.758 | 0.770 | 0.921 |
| noise_match_pct (%) | 1.12 | 1.42 | 1.72 |
| bw_hz (Hz) | 1,450 | 1,752 | 2,115 |
| servo_g_ps (pS) | 3.55 | 3.98 | 4.14 |
| servo_leak_fa (fA) | 4.7 | 7.8 | 25.6 |
| recovery_s (s) | 189 | 158 | 120 |

The OTA figures at tt and fast_hot read as before to every printed digit. The servo's conductance and leakage at tt moved from 4.14 to 3.98 pS and from 15.5 to 7.8 fA, and dr_hg from 76.64 to 76.65 dB. Both servo figures come from currents of a few hundred femtoamperes that carry the residue above, so a different Newton start moves them by this much.
