# Chopper layout

The chopper is drawn by `layout/chopper.tcl`, which Magic runs in batch (`make layout`) to write `build/layout/chopper.gds`. The four switch paths are identical strips placed side by side in the same orientation. Each strip holds one NMOS and one PMOS of three fingers from the kit's own generators: two fingers are the switch and the third is its half-size dummy, between two b-side columns. The a and b columns run from the NMOS to the PMOS contacts, so both devices of a gate share one metal1 strip, and each column drops a via onto its own metal2 bus in the channel between the rows. The four control buses run below the NMOS row and above the PMOS row and are joined on metal3 at the left edge. A p+ tie row and an n+ tie row with the n-well close the cell.

`signoff run signoff/chopper.toml` checks it on its own: zero DRC errors in the kit's KLayout deck, an LVS match, and the worst ron_in on the extracted netlist at the three corners (chopper_ron_in, at most 5 kΩ). The cell is 237 µm².

## Planted fault
`tests/faults/chopper_path_phase.patch` draws the fourth path (an to bp) on phase c1 in place of c2, so its gates land on the wrong control buses. LVS catches it.
