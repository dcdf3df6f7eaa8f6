# Range flops: latches flipped at ph1 edges

## Failure
With hg held high, the range flops lg_sync[0] and lg_sync[1] flipped for half a clock period on a ph1 fall, in the channel bench at tt with the schematic core and at fast_hot on the drawn core (Channel bench: output dips every 0.65 ms, and Channel bench: no operating point at slow_cold). The fast_hot run also stopped with "timestep too small" at the ph1 fall at 62.45 µs when only the bench's start was changed.

## What the runs show
A copy of the channel deck (0.6 ms, tone on, clocks through benches/lib/clock.inc) saves the internal nodes of every flop in chop_ctrl: the clock inverters' outputs (clkneg, clkpos), the master latch (net6 and its inverted output net4) and the slave latch (net5, which is Q, and net2). The time at which the operating-point aids open was varied between 1.5 and 4 ns, and the clock's source resistance between 2 kΩ and 1 mΩ. Neither changes the circuit from 5 ns on.

| Run at fast_hot (build/loops_work) | Clock source, aids open at | Result |
|---|---|---|
| glitch_fh1, glitch_fh3 | 2 kΩ, 1.5, 2.5, 3 and 3.5 ns | rst_sync[1] rises at the ph1 fall at 62.447 µs |
| glitch_fh3 | 2 kΩ, 4 ns | rst_sync[1] and lg_sync[1] rise at 62.447 µs, lg_sync[1] falls back at the ph1 rise at 75.05 µs |
| glitch_fh1 | 2 kΩ, 2 ns | stops at 62.4471 µs, "timestep too small" |
| glitch_fh2 | 1 mΩ, 2 ns | rst_sync[1] rises at 75.05 µs as it should |
| glitch_fh2 | 1 mΩ, 3 ns | stops at 62.4470 µs |

Every one of these runs also shows a 1.2 ns pulse on rst_sync[1] at the ph1 rise at 50.05 µs. At tt (build/loops_work/brk3) rst_sync[1] rises at 50.05 µs, one clock period early, and only slow_cold releases the reset synchroniser at 75.05 µs as the logic intends.

The run with the range glitch shows the cause. Up to 62.44706 µs the steps after the ph1 breakpoint were 0.5, 1 and 0.56 ns, since the clock's linear ramp gives the truncation error nothing to act on. In the next step of 0.28 ns, ph1 fell only from 0.79 to 0.72 V and clkneg rose only from 0.04 to 0.13 V, so every master latch was still closed and every slave latch still open. In that one step the master of lg_sync[1] went from net6 = 1.30 V to 0.34 V, against its data (lg_sync[0] = 0), and its open slave passed the new state to Q. The master of rst_sync[1] flipped in the same step. Once clkneg rose the master reloaded its data, while the slave, now closed, held Q high until the next ph1 rise. No circuit path can set a closed master against its data, and the outcome changes with the aids' opening time, so this is not a node coupling in. Newton's solution of that step put two latches into their other stable state. The stops are the same step failing to converge instead. At the tt reset edge, the slave of rst_sync[0] flipped the same way in a 0.33 ns step before its clock inverter had switched, and the still-open master of rst_sync[1] took the new value.

## Fix
benches/lib/clock.inc gains six bench-only pulse sources, in series into one resistor and connected to nothing else, whose corners fall every 0.5 ns across each 5 ns ph1 edge. ngspice ends a step at each corner and starts again with a short first-order step after it, so the steps from 1 to 4 ns into every edge are 250 ps at most and 20 to 100 ps where the clock inverters switch. A piecewise-linear source with a repeat does not do this reliably, since in our runs it dropped its corners at several edges.

With the pulses, the same fast_hot copy runs without a flip or a stop at 2 and 4 ns (build/loops_work/brk4), and rst_sync[1] rises at 75.05 µs. The earlier form with 0.5 ns corners ran clean at fast_hot with both clock resistances and the aids at 2, 3 and 4 ns, and at tt and slow_cold (brk2, brk3), and its waveforms no longer depended on the aids' opening time. The pulses add about 40 % time points and 20 % run time to the 0.6 ms copy (7,170 against 5,080 points, 108 s against 87 to 91 s).
