# Reset release and the extracted chopper: timestep too small

## Failure
With the chopper simulated from its extracted layout (Magic, capacitance only), every bench with chop_ctrl's transistors stopped with "timestep too small":

- power, channel and modes at tt: at 50.052 µs, on the first ph1 rise after rst_n was released at 50.005 µs. The reported node moved with the netlist (opp, sref, xdut.rst), so the node named is not the cause.
- startup and startup_held at tt: at 0.26 µs during the 1 µs supply ramp, node inp.

The same benches ran with the schematic chopper (`signoff sim ... --schematic`: power hg=0 17.8 µW). Taken one at a time on a copy of the power deck (runs to 50.2 µs): removing the extracted wire capacitors on the clock nets did not help; setting the chopper's devices back to pre_layout=1 did; so did gmin = 1e-12 (not usable: it is a 1 TΩ shunt on every junction, beside the servo's pseudo-resistors) and method=trap; reltol = 1e-4, KLU, pivrel = 1e-2 and abstol = 1e-13 broke the operating point instead. Releasing rst_n at 40 µs, 10 µs ahead of the ph1 rise, ran through the same edge.

## Cause
rst_n is both the data path and the asynchronous reset of the first synchroniser flop. Released 40 ns before the ph1 rise, the flop leaves reset while its master latch is still resolving, and the Newton iteration at that edge sits on the edge of convergence; a change of a few femtofarads on the clock nets (the extracted chopper) tips it over. The startup ramp fails the same way with a 0.1 µs first step, and so does the first step of a pseudo-transient started from zero, which is a supply step onto the logic (Channel bench: no operating point at slow_cold). That note also has the fast_hot channel run stopping at the ph1 fall at 62.45 µs, where the second synchroniser flop's master latch first changes state, when the bench's start changed in a way that left the circuit as it was.

## Fix
- benches/lib/clock.inc releases rst_n at 40 µs, mid-phase, so the synchroniser sees a settled input at the 50.05 µs edge; the channel is reset-released on ph1 edges as before.
- benches/modes.sp changes hg at 2.49 and 4.49 ms, mid-phase, for the same reason; the ranges still change on the ph1 edges at 2.525 and 4.525 ms.
- benches/startup.sp and startup_held.sp start the transient with a 1 ns step (tran 1n ... 0 1u); the figures did not move (iref 0.2514 µA at tt).
- The channel benches' operating-point aids read their references through linear controlled sources and also hold the servo integrator (benches/lib/oploop_channel.inc), since the operating point failed outright once the servo had its own vmid reference.
