# OTA layout

The OTA with its demodulator is drawn by `layout/ota.tcl`, which Magic runs in batch (`make layout`) to write `build/layout/ota.gds`. Every device is one of the kit's own generators, drawn as a strip of fingers with one gate contact a finger on top. The strips stand in twenty rows. Under each row a channel of metal2 tracks takes the source and drain columns, which drop on metal1, and above it a second channel takes the gates, which rise on metal1. Metal3 trunks beside the rows join a net's tracks from row to row.

The cell measures 268.7 by 380.4 µm (102,199 µm²), close to six times the 17,175 µm² that `scripts/area.py` estimates from the schematic. The L = 60 µm tops and their dummies set the width. The tops and the sinks take twelve of the rows, because every finger is as wide as the schematic's w/ng. The single 30 and 40 µm fingers of the booster reference and the boosters set the height of two rows that are otherwise half empty, and every row carries its own two channels.

![OTA layout, 268.7 x 380.4 µm](../img/ota_layout.png)

## Floorplan

The rows from the top down:

| row | devices | wells |
|---|---|---|
| tops_a to tops_f | Mtop_p and Mtop_n side by side, one 9 µm finger of each a row, a dummy at each end | vdd |
| mirrors_a | Mtail (12 of its 36 fingers), Mtail_ref, Mbias_pn, the boosters' tail sources | vdd |
| mirrors_b | Mtail (12 fingers), Mnc_boost_ra, Mbias_pp, Mpr_src | vdd |
| boosters | Mtail (12 fingers), Mpc_p and Mpc_n, then each booster pair (two 40 µm fingers) in its own well | vdd, bt_p, bt_n |
| pair | Mpair_p and Mpair_n | tail |
| sinks_a to sinks_d | Msink_a and Msink_b, four fingers of each a row | substrate |
| sinks_cm_a, sinks_cm_b | Msink_cma and Msink_cmb, four fingers of each a row | substrate |
| cascodes | booster diodes and mirrors, demodulator switches, Mnc_p and Mnc_n | substrate |
| references | sink bias diodes, booster reference (Mnc_boost_fol as one 30 µm finger), Mpr_rep (40 fingers of 3 µm) | substrate |
| chain_p, chain_n | the six-device pseudo-resistor chain to each input | substrate |

Each well is tied inside the block to the bulk net that the schematic gives it: vdd for the thin-oxide PMOS, tail for the thick-oxide pair, and bt_p and bt_n for the boosters' input pairs. A tap row runs above each row's gate channel. A PMOS strip also has a tap under its fingers and one up each side, so that no part of a 40 µm finger is further than the kit's latch-up distance of 20 µm from a tap (`doc/notes/layout-ota-latch-up-taps.md`). An NMOS strip with fingers over 10 µm tall has a substrate tie up each side for the same reason (`doc/notes/layout-ota-substrate-ties.md`).

Every device is drawn with the schematic's finger width, w/ng. The kit's models depend on the width of each finger, and LVS does not see it, because it compares the total W of merged fingers. Wider or narrower fingers had moved the folding nodes by 35 mV and cost up to 19 dB of open-loop gain (`doc/notes/layout-ota-finger-width.md`). Wide sink and top fingers had also put the channel's outputs 159 mV below their common-mode target and raised the baseband noise (`doc/notes/layout-ota-baseband-noise.md`). A device whose L of 10 to 60 µm would make one row too long is spread over several rows of equal strips:

| device | schematic | drawn |
|---|---|---|
| Mtail | 162 µm, ng 36 | 12 fingers of 4.5 µm in each of three rows |
| Mtop_p, Mtop_n | 54 µm, ng 6 | one 9 µm finger in each of six rows |
| Msink_a, Msink_b | 21.5 µm, ng 16 | 4 fingers of 1.34 µm in each of four rows |
| Msink_cma, Msink_cmb | 16.3 µm, ng 8 | 4 fingers of 2.04 µm in each of two rows |

Magic draws on a 10 nm grid, so the sinks' fingers of 1.34375 and 2.0375 µm come out as 1.34 and 2.04 µm. Msink_a and Msink_b are 0.3% narrow and Msink_cma and Msink_cmb 0.1% wide in total, inside LVS's 1%.

## Matching

- The input pair shares one thick-oxide well with its tail. The 64 fingers of 20 µm are grouped in units of two around one drain column and placed A B B A eight times, so both halves share a centroid. A dummy finger tied to tail ends the row at each side.
- Msink_a and Msink_b fill four rows, and Msink_cma and Msink_cmb two. Each row is A A B B B B A A or its mirror image, with a dummy at each end, and the two patterns alternate from row to row.
- The tops sit side by side in six rows with a dummy at each end, and swap sides from row to row.
- A dummy's gate joins its outer column on metal1, gate to source to its rail, and LVS drops it as a shorted device.
- The input trunks run on the left of the block and the output trunks on the far right. A grounded metal3 column runs beside the input trunks, and a vss track under the boosters' row lies between the outputs' tracks and the pair's row. Where the order of tracks in a channel matters, it is set so that both folding nodes and both outputs have the same neighbours.

The extraction gives no capacitance at all between vip or vin and outp or outn. The wiring on each node, from `signoff extract signoff/ota.toml ota` on the present layout:

| node | wiring | node | wiring |
|---|---|---|---|
| vip | 176.4 fF | vin | 178.5 fF |
| outp | 78.3 fF | outn | 73.8 fF |
| fold_a | 282.7 fF | fold_b | 272.4 fF |
| src_p | 122.7 fF | src_n | 113.3 fF |

The folding nodes carry more wiring than in the previous layout, because their tracks now run through the six rows of sinks.

## Row

`signoff run signoff/ota.toml` checks the block on its own: zero errors in the kit's KLayout deck, an LVS match in Netgen, extraction with capacitance only, and one row at the three corners on the extracted netlist. The row, ota_noise_40k, is the input-referred noise density at 40 kHz with the demodulator held in d1. The noise budget leaves 0.89 µVrms over 1 to 200 Hz beside the servo's 0.45 µVrms. The OTA's density at 40 kHz reaches the channel input times its noise gain of about 1.4 and the fold-back factor of 1.11, over 199 Hz, so 41 nV/√Hz would use all of it. The limit is 35 nV/√Hz, which leaves room for the input chopper's Ron.

The bench, `benches/ota.sp`, biases ib with an ideal 0.5 µA sink, the bias block's ib_ota. The bias block runs beside the OTA only as a reference, from its schematic. A source copies its vcm_in, unloaded, onto the OTA's vcm_in port, and its vcm_out is the common-mode target of an ideal stand-in for the CMFB block, which reads outp and outn and drives vcmfb. Inductors of 1e18 H close a unity differential loop from the outputs to the inputs at DC only. That loop would hide any input offset, so the bench prints the figure only when the offset it had to supply is under 2.1 mV (three times the pair's 0.7 mV budget) and the output common mode is within 20 mV of its target (`doc/notes/ota-bench-hidden-offset.md`).

The figures below come from `signoff run signoff/ota.toml -j 2 --out build/ota_fix/signoff_ota` on the present layout, which ended in SIGNOFF PASS. The layout columns are on the extracted netlist. The schematic columns are from `signoff sim signoff/ota.toml ota --schematic` at each corner with the same bench (build/ota_fix/ota_sch).

| corner | noise at 40 kHz, layout | schematic | open-loop gain at 0.1 Hz, layout | schematic |
|---|---|---|---|---|
| tt | 20.9 nV/√Hz | 21.0 nV/√Hz | 103.1 dB | 103.0 dB |
| slow_cold | 19.1 nV/√Hz | 19.1 nV/√Hz | 102.8 dB | 102.8 dB |
| fast_hot | 24.5 nV/√Hz | 24.5 nV/√Hz | 98.0 dB | 97.9 dB |

The gain is printed, not judged, and has no load but the wiring. The extraction adds 4.58 pF of wiring capacitance over all nets. The input offset that the DC loop supplied was under 0.001 µV at every corner, and the output common mode sat within 0.9 mV of its target.

This bench cannot see an error in the sinks' or the tops' current, because its ideal stand-in for the CMFB has no limit on its range. The previous layout's wide sink fingers read within 1.1 mV here and 159 mV off in the channel.

Five broken versions of the previous layout's extracted netlist were simulated at tt and at fast_hot with the bench above: Mpair_n removed, half of Mpair_p's fingers removed, Mpair_p's drains moved to fold_b, the fold_a demodulator switches given each other's phase, and Msink_a removed. Every one printed no figure, with an input offset of 29 mV to 1.29 V. Without the offset test, the pair with half of Mpair_p's fingers read 21.3 and 25.1 nV/√Hz and would have passed. These were runs outside the configuration, and they were not repeated on the present layout. No planted layout fault is listed for the OTA yet.

## In the channel

The channel's held-chopper noise bench, ac_hg, was run at tt and fast_hot with the chopper drawn and the other blocks from their schematics, once with the OTA's schematic and once with its extracted layout. The configurations are copies of signoff/phachop.toml (build/ota_fix/phachop_chop_sch.toml and phachop_chop_ota.toml), and the runs are build/ota_fix/chop_sch_ac_hg and chop_ota_ac_hg. `scripts/noise_groups.py` sorts the extracted devices by their terminal nets. Figures in µVrms over 1 to 200 Hz:

| group | tt, schematic | tt, layout | fast_hot, schematic | fast_hot, layout |
|---|---|---|---|---|
| pair | 0.390 | 0.388 | 0.405 | 0.402 |
| sinks | 0.292 | 0.291 | 0.295 | 0.294 |
| cascodes | 0.256 | 0.213 | 0.381 | 0.330 |
| tops | 0.173 | 0.172 | 0.180 | 0.179 |
| pseudo | 0.004 | 0.004 | 0.009 | 0.008 |
| servo | 0.461 | 0.462 | 0.572 | 0.573 |
| noise_hg | 0.749 | 0.734 | 0.877 | 0.853 |

The gain at 200 Hz was 39.93 dB in both at tt, and the bandwidth 1,785 Hz from the schematic and 1,788 Hz from the layout. The cascodes read less from the layout because the kit adds a pre-layout allowance to schematic devices (`doc/notes/layout-ota-baseband-noise.md`).

With signoff/phachop.toml as it now stands, with the chopper, cap_array and OTA drawn, ac_hg read 0.745 µVrms at tt and 0.866 at fast_hot (build/ota_fix/ota_ac_hg).

## Not checked

- Mismatch is not simulated on the extracted OTA.
- The other channel benches were not run on the present layout, and ac_hg was not run at slow_cold.
- With the drawn cap_array, the schematic OTA's ac_hg run at fast_hot failed its held start ("Transient op failed, timestep too small", build/ota_fix/sch_ac_hg), so that configuration has no schematic figure to compare at fast_hot.
