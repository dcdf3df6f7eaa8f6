# Simulation time of the chopper logic

## What failed
A first 200 us transient of the whole channel took 2.5 s of CPU per chopper period at reltol 1e-4. At that rate the plan's 12,000 periods would take over eight CPU hours, far beyond the CI budget.

## Cause
Replacing the synthesised chop_ctrl by bench sources, with everything else unchanged, cut the time from 13.3 s to 4.0 s for the same 200 us. The logic's 160 kit transistors (four flops of 32 each) cost twice as much as the whole analog channel, because every time step evaluates them and their sub-nanosecond edges add steps at every chopper edge. reltol 1e-3 instead of 1e-4 saved another third and moved the 200 Hz gain by 0.006 dB.

## Fix
- The benches that judge the analog channel (gain, THD, CMRR, servo, the range sequence of modes, .ac, .noise, stability) drive the logic's outputs from bench sources with 5 ns edges (`benches/lib/phases.inc`, `held.inc`). The channel, power and startup benches run the synthesised logic as transistors, because their rows need it: function runs the whole channel with its logic, power counts the logic's supply current, and start-up powers the logic up with the rest.
- modes ran the logic too until the drawn core doubled its time to 874 s in CI. With bench sources whose range edges fall where the logic's range flop moves hg_q (the c1 rises at 2.525 and 4.525 ms) it read the same gains within 0.007 dB at tt (39.3409, 25.5199 and 39.3399 dB against 39.3340, 25.5189 and 39.3397; `signoff sim signoff/phachop.toml modes --corner tt`, build/cpu/modes) in 352 s while the machine was shared with seven other runs.
- Every bench runs at reltol 1e-3 with tmax 0.5 us. On gain_hg at tt, tmax 0.25, 0.5 and 1 us gave 39.3407, 39.3408 and 39.3406 dB in 177, 147 and 139 s: most steps sit at the chopper edges, not at tmax.
- Measured on this machine with the schematic core: about 0.26 s per period without the servo and logic, 0.37 s with the servo, 1.8 s with the logic (the modes bench, 720 periods in 1,276 s at tt).
