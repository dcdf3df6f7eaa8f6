# Servo: operating point and femtoampere currents in ngspice

## What failed
With the reset released, the servo's operating point did not converge. ngspice fell back to a transient operating point, which stopped with the amplifier off, the outputs at 0 V and the pseudo-resistor gates near vdd, and printed no error. With abstol at its default of 1 pA the same runs also reported inner pseudo-resistor nodes that no current balance supports.

Holding only hpp and hpn with 1e15 H inductors, as the held-chopper channel benches do, does not help. That operating point failed at every corner, with or without a .nodeset from the reset state.

## Cause
The integrating nodes are defined only through a 6 pS element whose current saturates at 0.3 pA, so the open-loop amplifier has no well-conditioned DC state. The default gmin of 1 pS is also larger than the element itself.

## Fix
- Every servo deck sets gmin to 1e-15. The reset-state operating point converges at every corner.
- A bench that needs the reset released holds the integrating nodes as well: 1e15 H from x.sump and x.sumn to x.l1r, besides hpp and hpn to vcm_out. That operating point converges at tt, fast_hot, fast_hot at 1.1 V, slow_hot and fast_cold, with 0 and ±20 mV on outp - outn. At slow_cold it converges with outp = outn, but not reliably with a differential input. A gmin of 1e-14 or a larger itl1 rescued some of those cases and not others.
- The transient benches close bench-only switches for the operating point and open them after 1 ns, with a .nodeset of the first-stage and bias nodes (xa, xb, vbl, wa, wb, tail, kd, ke, cd, ce, cg, vrp, kt, ct, nb) taken from the reset operating point at the same corner. Without it the operating point can land with the output stage on against the holding switches.
- The leakage bench forces each integrating node through a 0 V source and reports a figure only after checking that the tail node is biased and the followers agree.

Note that each cap_cmim instance contains a 55 mOhm series resistor, which turns voltage round-off into about 2 fA of apparent current per instance. C_int therefore uses four 25 pF units a side rather than sixteen.
