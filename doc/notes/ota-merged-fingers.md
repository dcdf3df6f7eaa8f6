# Drawn OTA with its fingers merged: operating points lost

## Failure
Magic's extraction of the OTA gives one instance a finger, 271 MOS in all against the schematic's 49, and the channel benches ran about twice as long with it. We merged the fingers of each device back into one instance of ng fingers (same nets, model, length and finger width; widths, junction areas and perimeters added; every wire capacitor kept) and gave the result to the channel configuration as the OTA's own extracted netlist. gain_hg at tt read 39.3407 dB with either netlist, in 118 s against 236 s for the unmerged one (the latter inside a sign-off run that shared the machine).

The whole sign-off on it (`signoff run signoff/phachop.toml`, 16 minutes) then lost operating points all over: gain_lg and thd_lg at slow_cold, two cmrr_hg samples, power at tt in high gain, channel and modes at tt ("Transient op failed, timestep too small"), besides the held benches at slow_cold. With the unmerged netlist the same power, gain_lg and thd_lg runs converge.

## Cause
Not a fault in the merge. On the power deck (tt, hg = 1), merging every device but the input pair converged, and so did merging the input pair alone; merging all of them did not. Which netlist converges changes with details that do not change the solution, so the channel's operating point sits on the edge of what Newton, gmin and source stepping reach, and the faster netlist happened to fall on the wrong side more often.

## Fix
None yet. The channel benches simulate Magic's unmerged extraction again, and the sign-off's CPU time stays in signoff/pending. A start that does not depend on luck, as the held benches' two-pass start tries to be (held-op-slow-cold.md), would let the merged netlist back in.

The held benches now reach their own operating point by Newton from a settled first pass (held-op-slow-cold.md), and the channel and power benches start their pseudo-transient from zero where the stepping fails (channel-op-slow-cold.md). The merged netlist has not been tried again with these starts; the transient benches of the core (gain, THD, CMRR, servo, modes) still depend on gmin stepping or a pseudo-transient from the stepping's last iterate.
