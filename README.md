phachop
=======

phachop is one recording channel of an implanted epidural ECoG chip for speech decoding, in IHP SG13G2 at 1.1 to 1.3 V and 0 to 70 °C. It is a chopper-stabilised, capacitively coupled instrumentation amplifier. The input chopper moves the electrode signal to 40 kHz, above the flicker corner of the OTA's input pair, and a demodulator at the OTA's folding nodes brings it back, so the 70 to 150 Hz high-gamma band is amplified with white noise only. A DC servo cancels up to ±300 mV of electrode offset through its own capacitors. Two ranges are set by a pin: 40 dB with at least 500 Hz of bandwidth, and 26 dB with at least 7.5 kHz.

Every block is a first cut at transistor level, simulated from its schematic. Nothing is drawn yet.

## Block diagram

```
            CH_in        cap_array                  ota + demodulator          cap_out
 inp --Rs--+ +-------+ Cin 100 Cu +--- vip --+  +------------------+  outp --+-- Cout_lg, Cout_hg (hg)
 inn --Rs--+-+ c1/c2 +------------+          +--+ hv PMOS pair     +---------+
             +-------+ Cin 100 Cu +--- vin --+  | d1/d2 at the     |  outn --+-- Cout_lg, Cout_hg (hg)
                                  |  |          | folding nodes    |    |
              Cfb 1 Cu (+4 Cu lg) +  |          +--------+---------+    |
              <- CH_fb c1/c2 <-------|-------------------+--------------+   cmfb: outp, outn vs vcm_out
              Chp 50 Cu <- CH_hp <- Cres <- servo <---------------------+   -> OTA sinks
 bias: beta multiplier with start-up -> OTA, CMFB, servo currents; vcm_in, vcm_out
 chop_ctrl (SystemVerilog, kit cells): ph1 ph2 hg rst_n -> c1 c1_n c2 c2_n d1 d2 hg_q hg_qn rst
```

The closed-loop gain is Cin/Cfb, and the OTA's gm against Cout sets the bandwidth. The servo integrates the output and feeds Chp through CH_hp, so the electrode offset is cancelled at the OTA's virtual ground with a high-pass corner near 0.5 Hz.

| port | direction | use |
|---|---|---|
| vdd, vss | supply | 1.1 to 1.3 V |
| inp, inn | in | electrode pair, common mode near vdd/2, up to ±300 mV differential DC |
| outp, outn | out | differential output around vcm_out, 2 pF a side |
| ph1, ph2 | in | 40 kHz two-phase non-overlapping clock |
| hg | in | 1 selects 40 dB, 0 selects 26 dB |
| rst_n | in | active low, clears the servo integrator and forces 40 dB |

## Results

Every figure below is from the schematics (no block is extracted yet), simulated by `signoff run signoff/phachop.toml` in a clean clone by `bash .ci/run` on this machine. Each row names its bench, which is a deck in `benches/`, and the corner of its worst value. The corners are tt (1.2 V, 27 °C), slow_cold (ss, 1.1 V, 0 °C) and fast_hot (ff, 1.3 V, 70 °C). The noise is the specification's estimate: a .noise run with the choppers held in phase 1, devices ahead of the demodulator taken at 40 kHz with the π²/8 fold-back and the rest integrated over the band, source resistors noiseless.

| row | limit | worst figure | bench, corner | status |
|---|---|---|---|---|
| gain_hg | 39 to 41 dB | 39.43 dB | gain_hg, tt | met |
| gain_lg | 25 to 27 dB | 25.56 dB | gain_lg, slow_cold | met |
| bw_hg | ≥ 500 Hz | 1,679 Hz | ac_hg, tt | open: not measured at slow_cold |
| bw_lg | ≥ 7.5 kHz | 18.3 kHz | ac_lg, tt | open: not measured at slow_cold |
| noise_hg | ≤ 1.0 µVrms | 1.074 µVrms (0.881 at tt) | ac_hg, fast_hot | open: servo amplifier 0.82 µVrms |
| noise_lg (stretch) | ≤ 5 µVrms | 4.21 µVrms | ac_lg, fast_hot | printed only |
| thd_lg | ≤ −60 dB | −44.1 dB (−62.2 at tt) | thd_lg, slow_cold | open: servo common mode settles late |
| cmrr_hg | ≥ 80 dB | 53.2 dB (8 of 10 samples ≥ 82 dB) | cmrr_hg, tt sample 5 | open |
| servo_offset | ≤ 1 dB | no value at slow_cold vos −0.3 (0.11 to 0.40 dB at tt and fast_hot) | servo_hg, slow_cold | open: servo range at 1.1 V |
| power | ≤ 20 µW | 17.8 µW | power, tt | met |
| function | 39 to 41 dB | 39.39 dB | channel, slow_cold | met |
| function_tt | ≤ 1 dB | 0.58 dB | modes, tt | met |
| loop_pm | ≥ 60° | 90.3° | stability, tt high gain | open: not measured at slow_cold |
| cmfb_pm | ≥ 45° | 85.5° | stability, fast_hot low gain | open: not measured at slow_cold |
| servo_pm | ≥ 60° | 90.0° | stability, tt | open: not measured at slow_cold |
| startup | ≥ 0.1 µA | 0.208 µA | startup, slow_cold 1 µs ramp | met |
| dr_hg, model_noise | | | model | open: the model is not built yet |
| logic_bench, logic_slack_slow, logic_slack_fast, logic_route | | | logic, flow | open: not built yet |
| ron_in (design review) | ≤ 5 kΩ | 3.04 kΩ | chopper, slow_cold | met |
| ron_fb (design review) | ≤ 20 kΩ | 3.04 kΩ | chopper, slow_cold | met |
| servo_leak (design review) | ≤ 100 fA | 48.2 fA | servo_leak, fast_hot | met |

The servo bench also prints the virtual-ground step 1 µs after a chopper edge (4.1 to 4.4 mV at tt, 9.0 to 9.4 at fast_hot, 35 to 42 at slow_cold, against a 30 mV budget), and the THD bench the output common-mode error at the tone's peaks (2.6 mV at tt). Every open row stands in `signoff/pending` with its reason.

## Sign-off

The project needs `signoff`, the sign-off tool installed on the machine. Only a last line of SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed stands in `signoff/pending`, which CI prints. `signoff/phachop.toml` includes the locked rows of the specification (`signoff/phachop.limits.toml`, never edited) and adds the benches, the design-review rows and the planted fault.

The main job, the whole channel with its logic through a high, low, high gain sequence at the typical corner:

    make tt

The tests, which build everything from source, run the scripts' tests and the whole sign-off on every configuration, and print the pending list (this is what CI runs):

    make check

## Layout of the repository

| path | contents |
|---|---|
| `xschem/` | leaf cells as xschem schematics with symbols: chopper, cap_array, ota, cmfb, servo, cap_out, bias |
| `netlist/channel.spice` | the top level, `channel_core` (analog) and `channel` (with the logic) |
| `rtl/chop_ctrl.sv` | chopper phases and the range and reset synchronisers |
| `benches/` | ngspice decks of every row, with shared stimulus in `benches/lib/` |
| `scripts/` | synthesis to kit cells, the noise-group estimate, the area estimate |
| `tests/` | tests of the scripts, their cases, and the planted fault |
| `doc/` | design review table and notes on every design failure met |

## Simulation time

The benches are budgeted in chopper periods of 25 µs, at most 12,000 in a whole run, with tmax 0.25 µs and reltol 1e-3. A whole run holds 11,372 periods of chopped transient in the benches (CMRR 4,600, servo 3,144, channel 1,326, gain 1,092, modes 720, THD 366, power 124) and about 460 more in the planted faults' reruns. Measured on this machine: 0.37 s of CPU a period for the analog channel with bench-driven chopper phases, and 1.8 s a period with the synthesised logic simulated as transistors (the modes bench, 720 periods in 1,276 s at tt). The logic's flops cost more than the whole analog channel, so only the channel, modes, power and startup benches run it (see `doc/notes/bench-logic-cost.md`).

The whole CI run (`bash .ci/run` in a clean clone, empty HOME) took 2,308 s on 8 cores, of which the sign-off took 2,304 s and its longest single run, the modes bench, about 22 minutes. An earlier whole run used 201 CPU-minutes, so on 2 cores we expect about 100 minutes; that was not run. `.ci/run` prints each configuration's wall time.

## Area

From the schematic devices with a margin around each (`make area`, `scripts/area.py`), since nothing is drawn: 0.44 mm² in all, of which 0.32 mm² is MIM (servo 0.19, cap_out 0.083, cap_array 0.035), 0.12 mm² transistors (servo 0.10, OTA 0.017) and 0.003 mm² resistors. The logic adds 330 µm² of kit cells after synthesis. This is three times the plan's 0.13 to 0.15 mm²: the servo's 100 pF integrating capacitors and 40 pF reservoirs are MIM, and its low-noise input pair and loads are 20,000 to 26,000 µm² each.
