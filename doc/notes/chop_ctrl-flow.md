# chop_ctrl in the kit's OpenROAD flow

The logic goes through the kit's stock ORFS flow for ihp-sg13g2 (flow/config.mk, flow/constraint.sdc), repaired at the slow and the fast Liberty corner together. `scripts/flow.sh` then times the routed layout at each corner alone with a 5% derate, early and late, on cells and nets. Three things failed on the way.

## Power grid on a small core

With CORE_UTILIZATION 30 the core was 31 µm square, and pdngen stopped with PDN-0185: too narrow for the kit grid's TopMetal1 straps, which start 13.6 µm into the core. A core 59.5 µm wide but 30.2 µm tall failed the same way on TopMetal2. The core is now fixed at 59.52 × 56.70 µm (124 sites by 15 rows) inside the kit's 17.5 µm margin, which leaves the 330 µm² of cells at about 10% utilisation.

## Supplies of the protected drivers

Every output has a kit driver of its own, sized for its load (Output drivers of chop_ctrl). The drivers and their output nets are marked dont_touch before floorplanning, so the resizer can neither resize, remove nor buffer them, and DONT_BUFFER_PORTS keeps the flow from putting a port buffer between a driver and its pin. global_connect skips a marked instance (ODB-0383), so in the first run the drivers' VDD and VSS pins were left without a net. The supplies are now connected before the mark is set.

## Clock tree builder crash

clock_tree_synthesis stopped with signal 11 in separateMacroRegSinks. ph1 drives the four flops and also the phase drivers drive_c1, drive_c1_n and drive_d2. For an inverter on a clock net, the tree builder looks up the first load of its output, and the outputs of drive_c1_n and drive_d2 reach only a port, so there is no such load. The crash also happened with the dont_touch marks removed.

The phase drivers are therefore taken off ph1 just before the tree is built (PRE_CTS_TCL) and put back on the root net afterwards (POST_CTS_TCL), so the tree holds the four flops alone. The routed netlist has each driver on ph1 or ph2 directly, as in the RTL, and a root buffer with two leaf buffers in front of the flops.
