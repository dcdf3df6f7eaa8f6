# Drawn OTA with its fingers merged

## Failure
Magic's extraction of the OTA gives one instance a finger, 271 MOS in all against the schematic's 49, and the channel benches ran about twice as long with it. We merged the fingers of each device back into one instance of ng fingers (same nets, model, length and finger width; widths, junction areas and perimeters added; every wire capacitor kept) and gave the result to the channel configuration as the OTA's own extracted netlist. gain_hg at tt read 39.3407 dB with either netlist, in 118 s against 236 s for the unmerged one (the latter inside a sign-off run that shared the machine).

The whole sign-off on it (`signoff run signoff/phachop.toml`, 16 minutes) then lost operating points all over: gain_lg and thd_lg at slow_cold, two cmrr_hg samples, power at tt in high gain, channel and modes at tt ("Transient op failed, timestep too small"), besides the held benches at slow_cold. With the unmerged netlist the same power, gain_lg and thd_lg runs converge.

## Cause
Not a fault in the merge. On the power deck (tt, hg = 1), merging every device but the input pair converged, and so did merging the input pair alone; merging all of them did not. Which netlist converges changes with details that do not change the solution, so the channel's operating point sits on the edge of what Newton, gmin and source stepping reach, and the faster netlist happened to fall on the wrong side more often.

## Fix
None yet. The channel benches simulate Magic's unmerged extraction again, and the sign-off's CPU time stays in signoff/pending. A start that does not depend on luck, as the held benches' two-pass start tries to be (held-op-slow-cold.md), would let the merged netlist back in.

The held benches now reach their own operating point by Newton from a settled first pass (held-op-slow-cold.md), and the channel and power benches start their pseudo-transient from zero where the stepping fails (channel-op-slow-cold.md). The merged netlist has not been tried again with these starts; the transient benches of the core (gain, THD, CMRR, servo, modes) still depend on gmin stepping or a pseudo-transient from the stepping's last iterate.

## Second attempt, with the reset switches
The OTA now has reset switches that hold its inputs at vcm_in while rst is high, and the channel bench starts in reset with no aid. `scripts/merge_fingers.py` merges Magic's extraction (`signoff extract signoff/ota.toml ota`, 273 MOS) into 55 instances, one per device and orientation, with widths, junction areas and perimeters added and every wire capacitor kept, and the configuration simulates that netlist (`extracted`). The kit draws each device's threshold mismatch with a sigma over the square root of its whole area, so a merged device has the same spread as its fingers together, in one draw.

| bench, corner | Magic's netlist | merged |
|---|---|---|
| gain_hg, tt | 39.3347 dB, 194 s | 39.3361 dB, 105 s |
| modes, tt | 0.6684 dB, 411 s | 0.6702 dB, 232 s |
| channel, tt (aid, no step control) | 39.3702 dB, 421 s | operating point lost |
| channel, tt, no aid, step control | | 39.3613 dB, 269 s |
| channel, slow_cold, no aid, step control | 39.262 dB, 813 s | 39.2678 dB, 428 s |
| channel, fast_hot, no aid, step control | 39.402 dB, 500 s | 39.4009 dB, 284 s |
| cmrr_hg, tt, two samples | | 107.76 and 110.63 dB, 192 s a sample |
| gain_lg, slow_cold | | 25.4258 dB, 55 s |
| thd_lg, slow_cold | | −78.32 dB, 63 s |
| power, tt, hg = 1, no aid | | 17.92 µW |
| power, tt, hg = 0 | | operating point lost, with the aid or without it and with three pseudo-transient starts |

Run times are wall times with up to eight runs sharing the machine, so they compare only roughly.
