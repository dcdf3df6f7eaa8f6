# OTA layout: the reset switches and the reset buffer

Each reset switch (Mrst_p, Mrst_n) is one 0.3 × 1 µm hv NMOS finger at the start of its input's pseudo-resistor chain row, between vreset and vip (or vin). The reset buffer, Mhold and the rst inverter take two rows under the chains: an NMOS row (Mhold, Minv_n, Mbuffer_off, Mbuffer_sink, then the mirror) and a PMOS row (Minv_p, the two rstb-gated pull-ups, then the buffer's pair in a well of its own on buffer_tail). The rst, rstb, vreset, buffer_dio, buffer_out and buffer_tail nets have Metal3 trunks on the left, between vgpr and vcmfb.

## What failed
- In the first placement each switch sat at the right end of its chain row. Its gate track then ran the whole width of the row, about 260 µm, next to the chains' vgpr gate track. The extracted netlist had 73 fF from rst to vgpr. vgpr carries only the 2 to 4 nA of the chains' bias mirror into the replica diode, so each edge of rst kicked the chains' gate bias by tens of millivolts.
- The first buffer rows put Mhold at the right end of the NMOS row. Its vcm_in track then ran 190 µm beside the rstb track of the inverter, 27 fF from rstb to vcm_in. At the release rstb rises by the full supply, which would have kicked vcm_in up by about 30 mV, the direction in which vcm_in can sink only 25 nA.
- Minv_p was first drawn at L 0.5 µm. Its well tap between the two columns was then too short for a contact, and the floating N+ tap failed the kit's NBL.e rule against the well's derived buried layer. At L 1 µm the tap is contacted.

## Fix
Both switches and Mhold are the first strip of their rows, so their vip, vin, vcm_in and gate tracks reach only from the left trunks to the device. The NMOS row's source and drain tracks are ordered vcm_in, rstb, vreset, buffer_out, vss, buffer_dio, so the vss track lies between the first stage's two nodes. The extracted couplings are now:

| Net pair | Coupling |
|---|---|
| rst to vgpr | 3.4 fF |
| rst to vcm_in | 1.4 fF |
| rstb to vcm_in | 0.90 fF |
| rstb to vreset | 9.6 fF |
| vreset to vip, vreset to vin | 0.62, 0.71 fF |
| buffer_dio to buffer_out | 26.0 fF |

DRC is clean and LVS matches 63 devices and 12 ports. The OTA is 272.5 × 419.5 µm, against 269.5 × 381.6 µm with the switches alone, so the buffer's two rows and trunks add 11% to its area. The input-referred noise at 40 kHz reads 19.07 to 24.51 nV/√Hz over the three corners, as before the switches.
