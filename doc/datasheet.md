# phachop datasheet

phachop is one recording channel for an implanted epidural ECoG chip. It is a chopper-stabilised, capacitively coupled instrumentation amplifier in IHP SG13G2. The input chopper moves the electrode signal to 40 kHz ahead of the OTA, a demodulator at the OTA's folding nodes brings it back, and a DC servo cancels up to ±300 mV of electrode offset through its own capacitors. A pin selects 40 dB or 26 dB. The channel has no trim, so every figure here is untrimmed.

Every figure names its source:
- **extracted**: a transistor simulation with the drawn chopper, capacitor array and OTA from their extracted layout (capacitance only, the OTA's fingers merged) and the CMFB, servo, output capacitors, bias and logic from their schematics with estimated wire loads;
- **model**: the Python model (`model/phachop_model.py`), fed by block simulations at the same corner;
- **hand**: a calculation from the schematic's values, shown with the figure.

The corners are tt (1.2 V, 27 °C), slow_cold (ss, 1.1 V, 0 °C) and fast_hot (ff, 1.3 V, 70 °C). "CI run" is the clean-clone CI run of b81dd8a (`bash .ci/run` with an empty HOME, SIGNOFF OPEN); "single runs" are `signoff sim` runs of the same benches, in the run folders named.

## Ports

| port | direction | function |
|---|---|---|
| vdd, vss | supply | 1.1 to 1.3 V |
| inp, inn | input | electrodes, AC coupled through Cin |
| outp, outn | output | differential output, common mode at vcm_out |
| ph1, ph2 | input | non-overlapping 40 kHz chopping phases; ph1 also clocks the synchronisers |
| hg | input | 1 selects 40 dB, 0 selects 26 dB; takes effect on the second ph1 rise |
| rst_n | input | 0 holds the channel in reset (servo cleared, OTA inputs tied to their common mode); asserts at once, releases on the second ph1 rise; must be low at power-up (see Operating conditions) |

## Operating conditions

| parameter | range |
|---|---|
| supply | 1.1 to 1.3 V |
| temperature | 0 to 70 °C |
| chopping clock | 40 kHz, two phases with a gap |
| electrode offset | ±300 mV differential DC |
| load | 2 pF a side (the benches' load) |
| reset at power-up | rst_n low from power-up until vdd is within 1.1 to 1.3 V and for at least 55 µs after. A release during the supply ramp fails: the OTA inputs keep the ramp's charge and the channel has no gain for seconds. |

## Gain and bandwidth

| figure | value | source |
|---|---|---|
| high gain at 200 Hz | 39.22 dB (slow_cold) to 39.38 dB | extracted, CI run, gain_hg |
| low gain at 1 kHz | 25.43 dB (slow_cold) to 25.56 dB | extracted, CI run, gain_lg |
| whole channel with its logic, 100 Hz, from reset release | 39.27 to 39.41 dB | extracted, CI run, channel |
| gain change with ±300 mV of electrode offset | 0.005 to 0.142 dB | extracted, CI run, servo_hg |
| high-gain bandwidth (−3 dB) | 1,454 Hz (slow_cold), 1,748 Hz (tt), 2,104 Hz (fast_hot) | extracted, CI run, ac_hg, choppers held |
| low-gain bandwidth | 15.9 kHz (slow_cold), 19.1 kHz (tt), 22.9 kHz (fast_hot) | extracted, CI run, ac_lg |
| high-pass corner | 0.205 Hz (slow_cold), 0.263 Hz (tt), 0.292 Hz (fast_hot) | model, build/model2_work/sc2, build/model_records |

The gains are least-squares fits of a tone to the difference of two runs from one start, with and without the tone. The bandwidths come from an AC analysis with the choppers held in one phase.

![Gain against frequency](img/gain_model.png)

## Noise

| figure | value | source |
|---|---|---|
| high gain, 1 Hz to 200 Hz, input referred | 0.758 µVrms (slow_cold), 0.770 (tt), 0.921 (fast_hot) | extracted, CI run, ac_hg |
| of which the servo | 0.470, 0.492, 0.599 µVrms | same runs |
| low gain, 1 Hz to 7.5 kHz | 3.97, 3.87, 4.03 µVrms | extracted, CI run, ac_lg |
| high gain, model against transistors | 0.749 against 0.758 µVrms at slow_cold, 0.760 against 0.770 at tt, 0.905 against 0.921 at fast_hot | model, build/model2_work/sc2, build/model_records, build/model2_work/fh2 |

The noise is an estimate, as the specification defines it, because ngspice has no periodic noise analysis. A .noise run with the choppers held in phase 1 gives each device's output noise. Devices ahead of the demodulator (input chopper, capacitor array, the OTA's pair, tail and sinks) are taken at 40 kHz with the π²/8 fold-back of the odd harmonics and applied over the band. Devices after it (cascodes, tops, CMFB, servo, bias) are integrated at baseband. The electrode resistors are noiseless in this estimate.

The servo's share is over the design review's 0.45 µVrms at every corner; it is out of reach after three recorded attempts (see Exceptions).

![Noise density](img/noise_model.png)

## Distortion and dynamic range

| figure | value | source |
|---|---|---|
| low-gain THD, 40 mVpp at 1 kHz | −65.2 dB (slow_cold), −68.9 dB (tt), −86.4 dB (fast_hot) | extracted, CI run, thd_lg |
| high-gain dynamic range (rms input at −60 dB THD over the integrated noise) | 76.2 dB (slow_cold), 76.7 dB (tt), 75.8 dB (fast_hot) | model, CI run |
| model's integrated noise against the transistors' | 1.1 to 1.7 % | model, CI run |

The model's THD comes from the OTA's static curves through the loop and reads about −111 dB at the THD bench's point, far below the transistors' figure. Its −60 dB point sits at the output stage's compression knee, so the dynamic range is less affected, but the model's THD curves are optimistic. The low-gain THD at slow_cold fell by 13 dB with the servo's charge-path resistors (doc/notes/thd-charge-path.md).

![THD against amplitude](img/thd_model.png)

## Common-mode rejection and input impedance

| figure | value | source |
|---|---|---|
| CMRR at 200 Hz, high gain, ten mismatch samples at tt | 93.8 to 110.4 dB in nine samples, 69.6 dB in sample 6 | extracted, CI run, cmrr_hg |
| differential input impedance, 50 Hz and 200 Hz | 1.36 MΩ (slow_cold), 1.45 MΩ (tt), 1.58 MΩ (fast_hot) | extracted, zin_diff, chopper running |
| common-mode input impedance at 50 Hz | 0.43 GΩ (slow_cold), 0.45 GΩ (tt), 0.27 GΩ (fast_hot) | extracted, zin_cm |
| common-mode input impedance at 200 Hz | 0.107 GΩ (slow_cold), 0.116 GΩ (tt), 0.119 GΩ (fast_hot) | extracted, zin_cm |

The input chopper turns Cin into a switched-capacitor resistor of 1/(2·f_ch·Cin), so the differential impedance is the same at 50 Hz and 200 Hz. It was measured as the mean input current over eight chopper periods with 1 mV of differential DC. The chopper leaves the common mode alone, so the common-mode impedance comes from an AC analysis with the choppers held; it is the two inputs together. The runs are `make datasheet-runs` (build/datasheet; the tt runs in build/coord/zin_d and zin_c2, the same decks).

## Offset and ripple

| figure | value | source |
|---|---|---|
| output ripple at 40 kHz, no input, no mismatch, high gain | 0.23 mVpp (slow_cold), 0.23 (tt), 0.38 (fast_hot) | extracted, ripple (build/datasheet/ripple_*) |
| the same in low gain | 0.45, 0.57, 0.94 mVpp | same runs |
| output ripple with ±300 mV of electrode offset, high gain | 39.8 to 51.3 mVpp | extracted, CI run, servo_hg |
| output ripple in mismatch samples at tt, high gain | 10 mVpp (sample 9), 207 mVpp (sample 6) | extracted, single runs build/coord/s9, s6 |
| servo start that cancels a sample's output offset (hp_v) | −46 to +76 mV over ten samples, −18.6 to +30.3 mV referred to the input by Chp/Cin | extracted, CI run, cmrr_hg (and single run build/coord/cmrr10e) |
| output offset after the servo settles | not simulated | see below |

The offset that the servo must cancel in a mismatch sample is read from the CMRR bench's search, the servo start (hp_v) that brings the output's mean within 50 mV. It holds the chopped path's residual offset and the charge state that the bench's start leaves on the input capacitors, which have not been separated; in the earlier state the servo's own input pair gave most of it (doc/notes/cmrr-sample-offset.md). Once settled, the servo nulls the output's DC up to its own input offset. Settling takes minutes (recovery below), which no transient of the channel reaches, so the settled output offset has not been simulated. By the kit's mismatch coefficients the servo's input pair and source followers give about 0.2 mV (one sigma) at the output; this is a hand estimate and not a simulation.

## Recovery and power-up

| figure | value | source |
|---|---|---|
| recovery after reset with ±300 mV of offset (servo slew-limited) | 188 to 189 s (slow_cold), 145 to 158 s (tt), 116 to 120 s (fast_hot) | model, doc/model_records.md (`make model-records`) |
| gain within 0.1 dB after rst_n release, from a 0 V supply | 100 µs (slow_cold), 450 µs (tt), 50 µs (fast_hot) | extracted, runs build/powerup2_work/pu2_*, made before the servo's charge-path resistors (doc/notes/power-up-input-reset.md) |
| high gain from a 0 V supply, rst_n released 55 µs after the ramp | 39.28 dB (slow_cold) | extracted, CI run, power_up |
| supply current after power-up | about 125 µA for 1.2 ms, then settled | extracted (doc/notes/servo-power-up-current.md) |

The recovery time is the servo's saturated current, net of its node leakage, moving the full offset onto C_int. The servo's node currents carry about 30 fA of simulator scatter, so the servo's G, leakage and recovery move by a few percent between runs.

## Power and area

| figure | value | source |
|---|---|---|
| supply power at tt | 17.09 µW in either range | extracted, CI run, power |
| area | 0.654 mm² | `make area`: drawn blocks as laid out (0.168 mm²), the rest estimated from schematic devices |

The OTA measures 272.5 by 419.5 µm. The servo's 100 pF integrating capacitors and 92 pF reservoirs a side are most of the estimate (0.357 mm² of MIM).

## Logic

| figure | value | source |
|---|---|---|
| bench failures (mismatches, unknown outputs, coverage holes) | 0 | Icarus, RTL and synthesised netlist, CI run, logic |
| worst slack at the slow corner, 5 % derate | 0.288 ns (hold) | OpenROAD flow, routed |
| worst slack at the fast corner, 5 % derate | 0.122 ns (hold) | same |
| detailed-route violations | 0 | same (CI run, flow) |

## Exceptions
- The OTA's input pair is sg13_hv_pmos, where the specification names an sg13_lv PMOS pair. The thin-oxide pairs' gate current forced pseudo-resistors that put the input corner at 14 to 200 Hz (doc/notes/ota-gate-leakage.md).
- The servo's noise share is 0.47 to 0.60 µVrms against the design review's 0.45 µVrms, out of reach after three recorded attempts. The high-gain noise row itself is met.
- CMRR misses 80 dB in one of ten mismatch samples (69.6 dB), cause not found yet.
- After power-up the servo draws about 125 µA for 1.2 ms, and reset is released on a chopper edge.

Every open item is listed in `signoff/pending`.

![Drawn OTA](img/ota_layout.png)
