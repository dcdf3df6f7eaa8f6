# Capacitor array layout

The capacitor array is drawn by `layout/cap_array.tcl`, which Magic runs in batch (`make layout`) to write `build/layout/cap_array.gds`. Every capacitor is built from one cap_cmim unit of 8.11 by 8.11 µm from the kit's generator, placed 290 times for the two sides plus 106 dummies. The cell measures 264.1 by 199.0 µm (52,555 µm²).

![capacitor array layout, 264.1 x 199.0 µm](../img/cap_array_layout.png)

## Floorplan

The core is 16 rows of 20 units at a pitch of 10.31 µm, with a ring of dummy units round it. Each Cin and Chp row belongs to one capacitor, so the top plates of a row share one TopMetal1 strap and its bottom plates one Metal5 strap. Every top-plate strap leaves the core on the left and every bottom-plate strap on the right. Both drop to Metal4 in a 4 µm gap and pass under the ring to vertical Metal5 buses, xp, xn, hpp and hpn on the left and vip and vin on the right, so the virtual grounds never run beside a driven net outside the units themselves.

The two centre rows hold Cfb and Cfb_lg of each side and fill units. Three channels separate them from the rows beside them.

- The middle channel carries the fbp and fbn tracks on TopMetal1, over a grounded Metal5 plane and on either side of a grounded TopMetal1 track.
- The channel above the p centre row carries lgp, and the channel below the n centre row carries lgn. A Metal5 bridge in each joins the centre group's bottom plates to the Cin row beside it, which is on the same virtual ground.

The range switches (MNS, MPS, MNR, MPR of each side) form two strips of one 2-finger NMOS and one 2-finger PMOS each, left of the buses, wired as in the chopper, with the gate buses joined on Metal3. The fb and lg tracks reach their Metal2 buses through Metal3 jumpers.

The unit map below runs from the top of the array to the bottom. In the centre rows the units of columns 0 to 19 are marked F for a fill, L for Cfb_lg and B for Cfb.

| row | units | top plate | bottom plate |
|---|---|---|---|
| ring | 22 dummies | vss | vss |
| a7 | Cin_n × 20 | xn | vin |
| a6 | Cin_p × 20 | xp | vip |
| a5 | Cin_n × 20 | xn | vin |
| a4 | Cin_p × 20 | xp | vip |
| a3 | Chp_n × 20 | hpn | vin |
| a2 | Chp_p × 20 | hpp | vip |
| a1 | Cin_p × 20 | xp | vip |
| p centre | F×7 L L B L L F×8 | lgp, fbp | vip |
| n centre | F×8 L L B L L F×7 | lgn, fbn | vin |
| b1 | Cin_n × 20 | xn | vin |
| b2 | Chp_p × 20 | hpp | vip |
| b3 | Chp_n × 20 | hpn | vin |
| b4 | Cin_n × 20 | xn | vin |
| b5 | Cin_p × 20 | xp | vip |
| b6 | Cin_n × 20 | xn | vin |
| b7 | Cin_p × 20 | xp | vip |
| ring | 22 dummies | vss | vss |

The ring has a dummy beside every row at both ends. Dummies and fills have both plates on vss, joined to the substrate tie of the switches, so LVS drops them as shorted dummies.

## Matching

Every row spans all 20 columns, so each capacitor is centred across the array. Down the array the rows are interleaved so that each net's rows balance about the centre line.

| capacitor | rows | centroid from the array's centre |
|---|---|---|
| Cin_p | a1 a4 a6 b5 b7 | 0.41 µm up |
| Cin_n | a5 a7 b1 b4 b6 | 0.41 µm down |
| Chp_p | a2 b2 | 0 |
| Chp_n | a3 b3 | 0 |
| Cfb_p, Cfb_lg_p | p centre, columns 7 to 11 | 5.2 µm left, 9.8 µm up |
| Cfb_n, Cfb_lg_n | n centre, columns 8 to 12 | 5.2 µm right, 9.8 µm down |

Five rows a side cannot balance exactly, because the centre channels make the first row's distance from the centre differ from a whole number of pitches. The residual is 0.41 µm. The Cfb units of the two sides are rotated by 180 degrees about the centre.

Every unit has its top plate (the first terminal, on TopMetal1) on the driven net and its bottom plate (Metal5) on vip or vin, as the schematic orders the terminals. The bottom plates face the substrate. In this extraction vip has 162 fF to ground, about 1.1 fF a unit, while xp has 60 fF, about 0.6 fF a unit, so the top plates would carry roughly half the stray of the bottom plates. Moving the virtual grounds to the top plates would need the two terminals of every unit exchanged in the schematic, and the buses and the centre group mirrored.

## Row and figures

`signoff run signoff/cap_array.toml` checks the array on its own. The bench `benches/cap_array.sp` holds vip and vin at AC ground through 0 V sources and drives one port at a time at 1 kHz with hg high, so Cfb_lg is shunted to vcm_out. The row cap_array_ratio_hg takes the current into vip from xp over the current from fbp, which is (Cin + stray) / (Cfb + stray), against 100.

Its limit follows from the high gain held within 40 dB ± 0.1 dB by the array alone. 0.1 dB is a factor of 10^(0.1/20) = 1.0116, so the ratio may be off by 1.16 % either way, rounded to ±1.2 %, which is still 0.10 dB to two places.

The figures below are from the extracted layout (capacitance only), in the run of `signoff run signoff/cap_array.toml` on 2026-12-22. That run ended in SIGNOFF PASS, with zero DRC errors in the kit's KLayout deck and an LVS match.

| figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| Cin_p with strays (pF) | 10.110 | 11.096 | 9.125 |
| Cfb_p with strays (fF) | 101.34 | 111.20 | 91.49 |
| ratio error, row (%) | −0.238 | −0.217 | −0.264 |
| low-gain ratio error, against 20 (%) | −0.705 | −0.642 | −0.780 |
| xp into vin (fF) | 6.88 | 6.88 | 6.88 |
| vip to ground (fF) | 161.8 | 161.8 | 161.8 |
| vin to ground (fF) | 157.8 | 157.8 | 157.8 |

The row's worst value is −0.264 % at fast_hot, against ±1.2 %. The same bench on the schematic gives 0 %.

- The extraction gives 114.6 fF from xp into vip besides the 100 units, about 1.15 fF a unit. A single unit extracted on its own has 0.78 fF between its plates besides the device, so most of it comes with every unit. The lone Cfb unit has 1.39 fF, so only the 0.24 fF difference moves the ratio.
- Cfb_lg gets 7.9 fF of stray into vip from the unshielded lg channel and the bridge under it. It moves only the low-gain ratio, by −0.7 %, which is −0.06 dB.
- The extraction gives 117 fF between vip and vin, from the long edges of neighbouring rows of the two sides. It adds to the OTA's input capacitance like the strays to ground.
- The strays do not change with the corner, since the extraction is one set of values.

## In the channel

The phachop configuration still simulates the array from its schematic. We ran gain_hg and ac_hg with `signoff sim` on a copy of `signoff/phachop.toml` that adds a `[[cell]]` layout entry for cap_array, against the same benches on `signoff/phachop.toml` itself. Both runs had the chopper extracted and the other blocks from their schematics, and the array's schematic no longer has its estimated wire loads.

| figure | array from its schematic | array extracted | extracted, without the vip and vin strays to ground and between them |
|---|---|---|---|
| gain_hg at tt (dB) | 39.459 | 39.338 | 39.350 |
| gain_hg at slow_cold (dB) | 39.353 | 39.225 | not run |
| ac_hg g200 at tt (dB) | 39.929 | 39.900 | 39.903 |
| bw_hg at tt (Hz) | 1,785 | 1,746 | 1,788 |
| noise_hg at tt (µVrms) | 0.749 | 0.760 | 0.749 |

The last column is the extracted netlist with its three capacitors vip to vss, vin to vss and vip to vin deleted by hand. It shows what these strays cost, which is the bandwidth and noise loss and about 0.01 dB of gain. The top plates would roughly halve the strays to ground, and how they would change the coupling between vip and vin was not tried. The held .ac gain moves by only 0.03 dB, of which the ratio error gives 0.02 dB. Deleting other groups from the extracted netlist in the same way, and running gain_hg at tt, shows where the rest of the transient gain goes.

| capacitors deleted | gain_hg at tt (dB) |
|---|---|
| none | 39.338 |
| the strays of xp, xn, hpp, hpn, fbp, fbn, lgp and lgn into their own virtual ground | 39.362 |
| the strays among xp, xn, hpp, hpn and vss, and their cross terms into the other virtual ground | 39.348 |
| the strays of lgp and lgn | 39.349 |
| the strays of fbp and fbn except their own 1.39 fF into vip or vin | 39.416 |
| the strays of fbp and fbn | 39.533 |

The feedback nodes matter most in the chopped loop. Their strays to vss and to the other nets, 31 fF and 33 fF to vss among them, cost 0.08 dB, and the 1.39 fF of each into its virtual ground costs 0.12 dB, which is the 1.4 % it adds to Cfb. Every Cin unit gets a similar 1.15 fF, so in the ratio the two nearly cancel. An extraction of a scratch copy without the middle channel's Metal5 plane and grounded track gave fbp 14 fF to vss in place of 31 fF, but 0.29 fF more into vip, and a ratio error of −0.53 % at tt. That copy was not run in the channel, so we kept the shields.

A unit moved to a wrong net fails both LVS and the row. With row a1 drawn on hpp in place of xp (a scratch copy of the script), LVS reported the merged Cin_p and Chp_p areas against the schematic, and the row read −20.2 % at every corner.

Mismatch was not simulated.
