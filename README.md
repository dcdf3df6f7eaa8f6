phachop
=======

phachop is one recording channel of an implanted epidural ECoG chip for speech decoding, in IHP SG13G2 at 1.1 to 1.3 V and 0 to 70 °C. It is a chopper-stabilised, capacitively coupled instrumentation amplifier. The input chopper moves the electrode signal to 40 kHz, above the flicker corner of the OTA's input pair, and a demodulator at the OTA's folding nodes brings it back, so the 70 to 150 Hz high-gamma band is amplified with white noise only. A DC servo cancels up to ±300 mV of electrode offset through its own capacitors. Two ranges are set by a pin: 40 dB with at least 500 Hz of bandwidth, and 26 dB with at least 7.5 kHz.

Every block is at transistor level. The chopper, the capacitor array and the OTA with its demodulator are drawn (`layout/`), and every bench simulates them from their extracted layout; the other blocks are simulated from their schematics.

## Block diagram

```
            CH_in        cap_array                  ota + demodulator          cap_out
 inp --Rs--+ +-------+ Cin 100 Cu +--- vip --+  +------------------+  outp --+-- Cout_lg, Cout_hg (hg)
 inn --Rs--+-+ c1/c2 +------------+          +--+ hv PMOS pair     +---------+
             +-------+ Cin 100 Cu +--- vin --+  | d1/d2 at the     |  outn --+-- Cout_lg, Cout_hg (hg)
                                  |  |          | folding nodes    |    |
              Cfb 1 Cu (+4 Cu lg) +  |          +--------+---------+    |
              <- CH_fb c1/c2 <-------|-------------------+--------------+   cmfb: outp, outn vs vcm_out
              Chp 40 Cu <- CH_hp <- Cres <- servo <---------------------+   -> OTA sinks
 bias: beta multiplier with a DC-path start-up -> OTA, CMFB, servo currents; vcm_in, vcm_out, vmid
 chop_ctrl (SystemVerilog, kit cells): ph1 ph2 hg rst_n -> c1 c1_n c2 c2_n d1 d2 hg_q hg_qn rst
```

The closed-loop gain is Cin/Cfb, and the OTA's gm against Cout sets the bandwidth. The servo integrates the output and feeds Chp through CH_hp, so the electrode offset is cancelled at the OTA's virtual ground with a high-pass corner near 0.25 Hz. The servo's outputs swing around their own reference vmid (vdd/2 from the bias block), so ±300 mV of offset needs ±0.375 V a side on Chp.

| port | direction | use |
|---|---|---|
| vdd, vss | supply | 1.1 to 1.3 V |
| inp, inn | in | electrode pair, common mode near vdd/2, up to ±300 mV differential DC |
| outp, outn | out | differential output around vcm_out, 2 pF a side |
| ph1, ph2 | in | 40 kHz two-phase non-overlapping clock |
| hg | in | 1 selects 40 dB, 0 selects 26 dB |
| rst_n | in | active low, clears the servo integrator, ties the OTA inputs to their common mode and forces 40 dB; must be low at power-up (see Operating conditions in the datasheet) |

## Departures from the specification

- The OTA's input pair is thick oxide (sg13_hv_pmos, W 640 µm, L 1 µm), where the specification names an sg13_lv PMOS pair. The two thin-oxide cuts drew 17 to 108 pA of gate current into each input, which forced pseudo-resistors of 0.05 to 1.15 GΩ and put the held-chopper estimate's input corner at 14 to 200 Hz, inside the band (`doc/notes/ota-gate-leakage.md`). The hv model has no gate current. The departure stands in `signoff/pending` as ota_input_pair until a thin-oxide pair with an input bias that tolerates its leakage meets the rows.

## Layout

The core is drawn: the three choppers, the capacitor array and the OTA with its demodulator, each by one short Magic script in `layout/` that uses the kit's device generators and places, matches and wires by hand. `make layout` writes their GDS into `build/layout`. Each is DRC clean in the kit's KLayout deck, has every part of its N+Activ within the 20 µm of rule LU.b from a substrate tie (`make latchup`: largest distance 11.91 µm in the OTA, 4.81 µm in the chopper, 3.25 µm in the capacitor array, on the drawn layouts; the deck judges whole shapes, so a tall one is judged here part by part), matches its schematic in Netgen and is extracted with capacitance only, and each has its own configuration with one row on the block alone. Every channel bench simulates the three drawn blocks from their extracted netlists; the CMFB, servo, cap_out and bias blocks are simulated from their schematics, with junction areas and an estimated wire load on each long or high-impedance net (0.1 fF per µm of Metal2 over the route it stands for, `doc/notes/wire-loads-operating-point.md`).

| block | script | size | matching | own configuration and row |
|---|---|---|---|---|
| chopper | `layout/chopper.tcl` | 16.2 × 14.7 µm | four identical switch strips, each with a half-size dummy finger | `signoff/chopper.toml`, worst Ron of an input switch |
| capacitor array | `layout/cap_array.tcl` | 264.1 × 199.0 µm | Cin and Chp rows of both sides interleaved about the centre, Cfb and Cfb_lg in the two centre rows, a ring of dummy units, grounded shields between the feedback tracks | `signoff/cap_array.toml`, high-gain ratio error |
| OTA with demodulator | `layout/ota.tcl` | 272.5 × 419.5 µm | input pair in A B B A units of two fingers in one well, sinks and tops interdigitated row by row with end dummies, every finger as wide as the schematic's w/ng, a grounded column between the input and output trunks | `signoff/ota.toml`, input-referred noise at 40 kHz |

The notes `doc/notes/layout-chopper.md`, `layout-cap-array.md` and `layout-ota.md` give the floorplans and the wiring capacitance of the sensitive nodes. `signoff/chopper.toml` also carries the planted layout fault, a switch path drawn on the wrong phase, which LVS catches.

![chopper layout, 16.2 x 14.7 µm](doc/img/chopper_layout.png)

![capacitor array layout, 264.1 x 199.0 µm](doc/img/cap_array_layout.png)

![OTA layout, 272.5 x 419.5 µm](doc/img/ota_layout.png)

## Results

Every figure below is from the sign-off run of the clean-clone CI run of b81dd8a (`bash .ci/run` with an empty HOME, 1,652 s on 8 cores, SIGNOFF OPEN) on this machine. The chopper, the capacitor array and the OTA (its fingers merged, `scripts/merge_fingers.py`) are simulated from their extracted layouts (capacitance only) in every bench, with the CMFB, servo, cap_out, bias and logic from their schematics and estimated wire loads; signoff calls such a run "schematic" because the top level is a netlist. dr_hg and model_noise come from the model, logic_bench from Icarus and the slack rows from the routed logic. Each row names its bench and the corner of its worst value. The corners are tt (1.2 V, 27 °C), slow_cold (ss, 1.1 V, 0 °C) and fast_hot (ff, 1.3 V, 70 °C). The noise is the specification's estimate: a .noise run with the choppers held in phase 1, devices ahead of the demodulator taken at 40 kHz with the π²/8 fold-back and the rest integrated over the band, source resistors noiseless. Every gain is a least-squares tone fit (`scripts/sine_fit.py`) to the difference of two runs from one start, with and without the tone, and the THD is taken the same way. `doc/datasheet.md` gives the rest of the channel's figures.

| row | limit | worst figure | bench, corner | status |
|---|---|---|---|---|
| gain_hg | 39 to 41 dB | 39.22 dB (to 39.38) | gain_hg, slow_cold | met |
| gain_lg | 25 to 27 dB | 25.43 dB (to 25.56) | gain_lg, slow_cold | met |
| bw_hg | ≥ 500 Hz | 1,454 Hz | ac_hg, slow_cold | met |
| bw_lg | ≥ 7.5 kHz | 15.9 kHz | ac_lg, slow_cold | met |
| noise_hg | ≤ 1.0 µVrms | 0.921 µVrms (0.770 at tt, 0.758 at slow_cold) | ac_hg, fast_hot | met |
| noise_lg (stretch) | ≤ 5 µVrms | 4.03 µVrms | ac_lg, fast_hot | met, printed only |
| thd_lg | ≤ −60 dB | −65.2 dB (−68.9 at tt, −86.4 at fast_hot) | thd_lg, slow_cold | met |
| cmrr_hg | ≥ 80 dB in every sample | 69.6 dB in sample 6; 93.8 to 110.4 dB in the other nine | cmrr_hg, tt | open, see signoff/pending |
| servo_offset | ≤ 1 dB | 0.142 dB | servo_hg, slow_cold vos −0.3 | met |
| power | ≤ 20 µW | 17.09 µW in either range | power, tt | met |
| dr_hg | ≥ 64 dB | 75.8 dB (76.2 at slow_cold, 76.7 at tt) | model, fast_hot | met |
| model_noise | ≤ 10 % | 1.7 % | model, fast_hot | met |
| function | 39 to 41 dB | 39.27 dB (to 39.41) | channel, slow_cold | met |
| function_tt | ≤ 1 dB | 0.67 dB | modes, tt | met |
| loop_pm | ≥ 60° | 90.2° | stability, tt high gain | met |
| cmfb_pm | ≥ 45° | 50.2° (67.5 to 71.6° in high gain) | stability, fast_hot low gain | met |
| servo_pm | ≥ 60° | 90.0° | stability, slow_cold high gain | met |
| startup | ≥ 0.1 µA | 0.208 µA | startup, slow_cold | met |
| logic_bench | 0 failures | 0 | logic (RTL and netlist) | met |
| logic_slack_slow | ≥ 0 ns | 0.288 ns (hold) | flow | met |
| logic_slack_fast | ≥ 0 ns | 0.122 ns (hold) | flow | met |
| logic_route | 0 | 0 | flow | met |
| ron_in (design review) | ≤ 5 kΩ | 4.15 kΩ | chopper, slow_cold | met |
| ron_fb (design review) | ≤ 20 kΩ | 4.15 kΩ | chopper, slow_cold | met |
| servo_leak (design review) | ≤ 100 fA | 60.5 fA | servo_leak, fast_hot | met |
| servo_noise (design review) | ≤ 0.45 µVrms | 0.599 µVrms (0.492 at tt, 0.470 at slow_cold) | ac_hg, fast_hot | unmet, out of reach after three attempts |
| servo_vg_step (design review) | ≤ 30 mV | 11.6 mV | servo_hg, slow_cold vos −0.3 | met |
| servo_margin (design review) | ≥ 25 mV | 65.4 mV (from the measured swing) | servo_hg, slow_cold vos −0.3 | met |
| startup_held (design review) | ≥ 0.1 µA | 0.208 µA | startup_held, slow_cold | met |
| power_up (own row) | 39 to 41 dB | 39.28 dB | power_up, slow_cold, from a 0 V supply | met |
| chopper_ron_in (chopper alone) | ≤ 5 kΩ | 4.15 kΩ | `signoff/chopper.toml`, slow_cold | met |
| cap_array_ratio_hg (array alone) | ±1.2 % | −0.26 % | `signoff/cap_array.toml`, fast_hot | met |
| ota_noise_40k (OTA alone) | ≤ 35 nV/√Hz | 24.5 nV/√Hz | `signoff/ota.toml`, fast_hot | met |

The five planted faults are all caught. The low-gain THD at slow_cold is 13 dB worse than before the servo's charge-path resistors (doc/notes/thd-charge-path.md), and still 5 dB inside its row. The held-chopper benches find their operating point in two passes (`benches/lib/held_start.inc`): a pseudo-transient with its sources ramped and a 20 s transient with the DC loops closed by resistors settle the circuit's own point, and Newton then starts from it on every named node with the resistors out. signoff notes that these runs converged by the transient fallback, which is the first pass; the measured analyses start from Newton. Every open row stands in `signoff/pending` with its reason. The crossings of the ranges (`make crossings`, outside CI) are recorded in `doc/crossings.md`, the servo over electrode resistances in `doc/servo_sweep.md` and the model's long records in `doc/model_records.md`.

## Sign-off

The project needs `signoff`, the sign-off tool installed on the machine. Only a last line of SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed stands in `signoff/pending`, which CI prints. `signoff/phachop.toml` includes the locked rows of the specification (`signoff/phachop.limits.toml`, never edited) and adds the benches, the design-review rows and the planted faults. `signoff/chopper.toml`, `signoff/cap_array.toml` and `signoff/ota.toml` check each drawn block alone (DRC, LVS, extraction and one row at every corner); the chopper's carries a planted layout fault.

Besides the transistor benches, three benches are commands:
- `model` (`scripts/model_bench.py`) simulates the blocks at the corner, runs the model (`model/phachop_model.py`) and the transistors' noise estimate beside it, and prints the dynamic range and the noise match.
- `logic` (`scripts/logic_bench.py`) runs chop_ctrl's self-checking Icarus testbench and reset test (`tests/logic/chop_ctrl_tb.sv`) on the RTL and the synthesised netlist.
- `flow` (`scripts/flow.sh`) takes chop_ctrl through the kit's stock OpenROAD flow (`flow/`) and times the routed block at the slow and fast Liberty corners with a 5 % derate.

`servo_hg` is a command too (`scripts/servo_hg.py`): it runs the output stage's swing and the channel as two decks at the same corner.

The planted faults are a wrong demodulator phase and swapped range controls in the circuit, C_int units a decade small in the servo (caught by the model's dynamic range), the range synchroniser's polarity in the logic, and the chopper's layout fault.

The main job, the whole channel with its logic amplifying a 100 Hz tone from reset release, at the typical corner:

    make tt

The tests, which build everything from source, run the scripts' tests, the latch-up distance of each drawn layout and the whole sign-off on every configuration, and print the pending list (this is what CI runs):

    make check

Outside CI, `make crossings`, `make servo-sweep`, `make model-records` and `make datasheet-runs` write the records in `doc/`, and `make datasheet-plots` draws the datasheet's curves from the model records (it needs matplotlib).

## Layout of the repository

| path | contents |
|---|---|
| `xschem/` | leaf cells as xschem schematics with symbols: chopper, cap_array, ota, cmfb, servo, cap_out, bias |
| `netlist/channel.spice` | the top level, `channel_core` (analog) and `channel` (with the logic) |
| `rtl/chop_ctrl.sv` | chopper phases and the range and reset synchronisers |
| `benches/` | ngspice decks of every row, with shared stimulus in `benches/lib/` |
| `layout/` | Magic Tcl scripts of the drawn blocks (chopper, capacitor array, OTA) and their make rules |
| `model/` | the channel's Python model and its record runs |
| `flow/` | chop_ctrl's OpenROAD configuration and constraints |
| `scripts/` | synthesis to kit cells, the command benches, the noise-group estimate, the tone fit, the area estimate, the latch-up distance, the pictures |
| `crossings/`, `sweeps/` | runs outside CI: the crossings, the servo sweep, the datasheet's impedance and ripple runs |
| `tests/` | tests of the scripts and the model, the logic testbench, their cases, and the planted faults |
| `doc/` | datasheet, design review table, records, pictures and notes on every design failure met |

## Simulation time

The transient benches run with tmax 0.5 µs and reltol 1e-3, over windows of 1 to 2.4 ms after 0.5 to 0.6 ms of settling, and the configuration lists the longest benches first. Only the channel, power and start-up benches simulate the logic's transistors, because their rows need them; modes runs the core on bench phases whose range edges fall where the logic's range flop moves (`doc/notes/bench-logic-cost.md`). The drawn OTA is simulated from its finger-merged extraction, which halves the transient benches' time against Magic's one instance a finger (`doc/notes/ota-merged-fingers.md`).

In the clean-clone CI run of b81dd8a the benches' runs took 144 CPU-minutes, measured from each run's deck to its last log while up to eight shared the machine. The ten cmrr_hg samples took 3,617 s (356 to 530 s each, their searches now up to four runs), the three channel runs 1,271 s and the six servo_hg runs 1,267 s. The longest single run was channel at slow_cold, 602 s, just over the 10 minutes that a run may take here; with fewer runs sharing the machine it took 428 s (doc/notes/ota-merged-fingers.md). The whole CI run took 1,652 s of wall time on 8 cores, of which the phachop sign-off took 1,581 s. In the clean-clone CI run of 17ac008, on a slower machine where the channel run at tt of e819f2b took 652 s alone, CI used 330 CPU-minutes of user time and took 53.6 minutes, with channel at slow_cold the longest run at 1,151 s. The budget of about 100 CPU-minutes and the 10-minute bound under full load are not met and stand in `signoff/pending`.

## Area

`make area` adds the drawn blocks as laid out to an estimate of the rest from the schematic devices, with a margin round each, and the logic from synthesis. The drawn core measures 0.168 mm²: the OTA 272.5 by 419.5 µm, the capacitor array 264.1 by 199.0 µm and three choppers of 16.2 by 14.65 µm. The estimate of the rest is 0.487 mm², of which 0.357 mm² is MIM (the servo's C_int and Cres and cap_out), 0.104 mm² transistors (mostly the servo's large-area input pair and loads) and 0.025 mm² resistors (the 21 MΩ vmid divider). The logic adds 330 µm² of kit cells. The total, 0.654 mm² (`make area` at ebfd5c2), is well over the plan's 0.13 to 0.15 mm². The servo's 100 pF integrating capacitors and 92 pF reservoirs a side set most of the estimate, and the OTA came out six times its schematic estimate, because its L = 60 µm tops, its 40 µm booster fingers and two wiring channels a row set its size.
