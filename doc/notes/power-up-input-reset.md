# Power-up: the OTA input reset

The OTA inputs have no DC path but the pseudo-resistor chains, which saturate at fractions of a picoampere. Two hv NMOS switches (Mrst_p, Mrst_n, 0.3 × 1 µm) therefore tie vip and vin to vreset while rst is high. vreset is a copy of vcm_in from a reset buffer inside the OTA, which runs only while rst is high. Once rst falls, the inverted rstb cuts both of the buffer's stages and closes Mhold, which ties vreset to vcm_in, so the open switches see no voltage across them. rst is high from power-up while rst_n is low, and it falls on the second ph1 rise after rst_n rises, together with the servo integrator's reset.

The power_up bench starts the whole channel, logic included, from a 0 V supply with no aid on any node. The supply and the electrodes' common mode ramp to vdd and vdd/2 in 10 µs, and the clocks run from t = 0. rst_n is released at 65 µs, 55 µs after the ramp, and rst falls at 100.05 µs. A 100 Hz, 20 µV tone is fitted bare on the difference of two runs from that start, with and without the tone, over 0.5 to 0.8 ms. The bench writes no waveform, so the gain has no figure, unless 1 µs before the release the supply is up, the core current is over 0.1 µA and both inputs are within 5 mV of vcm_in, and unless rst falls on the same edge in both runs.

## The reset buffer

| Device | Size | Role |
|---|---|---|
| Mbuffer_tail, Mbuffer_src | lv PMOS 0.3 × 6 µm, gate rstb | tail and output pull-up, 0.8 to 2 µA over the corners |
| Mbuffer_a, Mbuffer_b | lv PMOS 8 × 4 µm, bulk on the tail | first-stage pair, gates vreset and vcm_in |
| Mbuffer_dio, Mbuffer_mir | lv NMOS 8 × 20 µm | first-stage mirror |
| Mbuffer_sink | lv NMOS 16 × 20 µm | output sink, gate buffer_out |
| Mbuffer_off | lv NMOS 0.3 × 1 µm, gate rstb | holds the sink off out of reset |
| Mhold | hv NMOS 0.3 × 1 µm, gate rstb | ties vreset to vcm_in out of reset |
| Minv_p, Minv_n | lv, L 1 µm and 0.5 µm | rst to rstb |

The tail is not mirrored from ib, so the buffer runs as soon as the supply does. The sink has the mirror diode's density at the pull-up current, so buffer_out rests at the diode's voltage and the mirror sees equal drain voltages. The load behind the switches is resistive above about 100 kHz, so the loop needs no compensation capacitor. In a test of the buffer alone with kit devices and the switches into 15 pF each (runs build/powerup2_work/buftr_*), the inputs come from 0.5 V to within 0.3 mV of vcm_in in 10 µs, and a 10 mV step of vcm_in settles without overshoot at slow_cold (vcm_in 0.10 V), tt (0.25 V) and fast_hot (0.36 V). At fast_hot with vcm_in at 0.10 V the step overshoots by 1 mV.

## What failed
- With the switches tied straight to vcm_in, the channel never started with rst_n released at 40 µs (runs build/powerup_work/probe_tt, probe_slow_cold and pu_slow_cold_2m). Cin carries the electrodes' common-mode ramp onto vip and vin, so each input ends the ramp near 0.4 to 0.5 V with about 15 pF on it. About 12 pC must leave the two inputs, and vcm_in's follower can sink only 25 nA, so vcm_in was pulled up to about 0.4 V, where the switches had only 0.7 V of gate drive. A reset of 0.58 ms after the ramp was needed at slow_cold.
- A plain current sink on vcm_in in reset was rejected by hand estimate. Once the inputs' charge is gone, its current must come from vcm_in's follower (a 0.15 × 40 µm lv NMOS), which would pull vcm_in and both inputs toward ground.
- A one-stage buffer (a five-transistor follower) with its 1 µA tail mirrored from ib left the inputs 8.6 mV from vcm_in at 100 µs at slow_cold and 12 mV from it in the settled reset at fast_hot (runs build/powerup2_work/probe_slow_cold, probe_fast_hot). The OTA's ib node carries about 40 pF of gate (the tail and the tops), so at slow_cold ib is not settled until 50 to 60 µs after the ramp. The follower's mirror diode sits at 0.17 to 0.30 V while its output follows vcm_in from 0.10 to 0.36 V, which gave offsets of +6 to −12 mV over the corners (runs bufdc_*).

## Results
Extracted OTA, chopper and capacitor array, the other blocks from their schematics. Runs in build/powerup2_work:

| corner | run | vcm_in in reset | core current at release | vip − vcm_in at release | gain | within 0.1 dB from | run time |
|---|---|---|---|---|---|---|---|
| slow_cold | pu2_slow_cold | 0.10 V | 0.207 µA | −0.06 mV | 39.269 dB | 100 µs | 244 s |
| tt | pu2_tt | 0.25 V | 0.251 µA | 0.70 mV | 38.913 dB | 450 µs | 242 s |
| fast_hot | pu2_fast_hot | 0.36 V | 0.319 µA | 0.42 mV | 39.438 dB | 50 µs | 235 s |

The settling column is the last chopper period whose mean output is more than 1.14% of the tone's amplitude (0.1 dB) from the tone fitted over the window. vcm_in is the chopper-period mean in the reset probes (probe2_slow_cold, probe2_tt, probe_fast_hot). In the probes vreset follows vcm_in within 0.3 mV, and at slow_cold the inputs are within 3 mV of it by 60 µs, when the OTA's own tail turns on and pulls them up through the pair's gates.

The OTA's bias sets the shortest reset. At slow_cold the bias core starts about 30 µs after the ramp and ib settles about 25 µs later, so rst_n is released 55 µs after the ramp, on the clock file's phase, 10 µs ahead of a ph1 rise.

At tt the difference of the two runs holds a settling tail of 120% of the tone's amplitude 12 µs after rst falls and 2.5% at 412 µs, so the gain reads 38.913 dB, under the function row's 39 dB. A tt run with the logic's nodes saved (run diag_tt, same deck) shows the cause:
- The range flops and hg_q hold steady in both runs, so this is not the range flops' half-period flip.
- rst falls on a ph1 rise, which is also a chopper edge. The switches open during that edge's transient on the inputs, so vip − vin steps from −37 µV in reset to −339 µV after the release, and the output carries a 55 mV differential transient that falls to 1.6 mV at 400 µs.
- The step is −339 µV in the quiet run and −355 µV in the run with the tone, 5% apart, though the tone is under 2 µV then. The difference of the runs therefore keeps 5% of the transient, which is as large as the tone's 2 mV output.

The same deck stopped at 1.2 ms instead of 0.8 ms (run pu1_tt) kept less of it and read 39.28 dB over the same window, and 39.37 dB from 0.7 ms. How much of the step each run keeps depends on the time steps around the edge. The fix is a release of rst away from the chopper edges, in the logic. Earlier the servo outputs were found to sit 0.15 V above vmid in reset and to draw the inputs' common mode down after the release, which accounts for the slow 0.2% drift that the tt runs show up to 0.8 ms.

## The switches
- Out of reset vreset sits on vcm_in through Mhold, so each open switch sees the same few millivolts as when it was tied to vcm_in. Off, with the gate at vss, each switch then passed 0.02, 0.06 and 0.40 fA at 10 mV across it at slow_cold, tt and fast_hot, against 16, 17 and 30 fA in the chain (runs build/powerup_work/leak_*). These runs were not repeated with the buffer.
- rst opens the switches before rstb rises, so Mhold and the buffer's cut-off act on vreset alone. vreset couples to vip and vin by 0.62 and 0.71 fF.
