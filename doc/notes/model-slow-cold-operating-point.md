# Channel model: no block operating point at slow_cold

## Failure
At slow_cold the model bench gives no figure, so dr_hg and model_noise fail there. The OTA transfer-curve deck (bias, OTA and CMFB blocks, two copies) finds no operating point by Newton, gmin stepping or source stepping, and ngspice falls back to its transient operating point at the first point of every sweep half and again at each following point. Each fallback costs seconds, so the sweep would run for many minutes. The bench now stops a block deck as soon as its log shows the fallback and exits non-zero with the deck's name.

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

## Status
Open. The nodes that a 1 ms transient leaves unsettled are the OTA's pseudo-resistor chains and booster nodes, which the held-chopper benches also had to seed (Held-chopper benches: no operating point at slow_cold). That note found the channel's true point at slow_cold by a DC sweep of the temperature from 27 °C down to 0 °C, then .nodeset on the OTA's nodes from it, but in these block decks the sweep fails at its first step, because the bias core is already dead there. The next step is the held-chopper benches' own two passes (a pseudo-transient and a 20 s transient with the DC loops closed, then Newton from the end point), applied to each block deck.
