# Simulation time of the chopper logic

## What failed
A first 200 us transient of the whole channel took 2.5 s of CPU per chopper period at reltol 1e-4. At that rate the plan's 12,000 periods would take over eight CPU hours, far beyond the CI budget.

## Cause
Replacing the synthesised chop_ctrl by bench sources, with everything else unchanged, cut the time from 13.3 s to 4.0 s for the same 200 us. The logic's 160 kit transistors (four flops of 32 each) cost twice as much as the whole analog channel, because every time step evaluates them and their sub-nanosecond edges add steps at every chopper edge. reltol 1e-3 instead of 1e-4 saved another third and moved the 200 Hz gain by 0.006 dB.

## Fix
- The benches that judge the analog channel (gain, THD, CMRR, servo, .ac, .noise, stability) drive the logic's outputs from bench sources with 5 ns edges (`benches/lib/phases.inc`, `held.inc`). The channel, modes, power and startup benches run the synthesised logic as transistors.
- Every bench runs at reltol 1e-3 with tmax 0.25 us.
- Measured on this machine: about 0.26 s per period without the servo and logic, 0.37 s with the servo, 1.8 s with the logic (the modes bench, 720 periods in 1,276 s at tt).
