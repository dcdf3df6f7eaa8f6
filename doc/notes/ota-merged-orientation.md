# Orientation of the OTA's merged devices

Drawing substrate ties beside the reference follower changed the order in which Magic lists the OTA's fingers, and nothing else of substance in the extraction. The finger merge took each device's drain from its first finger, so the pseudo-resistor replica Mpr_rep, whose 40 fingers run 20 each way, came out with its drain on vcm_in and its source on the gate's net vgpr. With that one device reversed, the channel bench at tt found no operating point: gmin and source stepping failed and the pseudo-transient ran into NaN on every node. The same circuit with the replica drawn as in the schematic starts by source stepping.

`scripts/merge_fingers.py` now gives a merged device the orientation of most of its width, and an evenly split diode its drain on the gate's net, so the merged netlist no longer depends on the listing order. The channel bench's operating point at tt stays sensitive to how the same circuit is written, which we have not resolved.
