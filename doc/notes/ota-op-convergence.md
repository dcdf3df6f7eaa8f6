# OTA operating point convergence

With `reltol=1e-4`, ngspice's operating point failed at slow_cold and at 0 °C (gmin and source stepping both failed) and fell back to a transient operating point. That state was not settled: vip sat near 0.55 V and the outputs near 0.27 V, although a DC sweep with vip forced shows the true solution at vip 0.42 V and outputs at 0.59 V.

The cause is the input node, which is set only by the pseudo-resistors against tens of picoamperes of gate leakage. Forcing vip through 1 kΩ converges, forcing it through 1 MΩ does not.

Operating point, .ac and .noise decks now use `.option reltol=1e-3` with `itl1=1000` and a `.nodeset` on vip near its expected value (0.35 V tt, 0.42 V slow_cold, 0.31 V fast_hot). Transients keep `reltol=1e-4`. Every deck checks its log for "Transient op started".

## With the regulated cascode

The OTA's DC gain is now above 85 dB, and the input capacitors leave it open loop at DC. The operating point then failed at tt as well and the transient fallback left the outputs 0.35 V apart. The .op, .ac and .noise benches now close the loop at DC only: each input is tied through a 1e15 H inductor to a bench source at its expected level plus the opposite output's distance from vcm_out. The inductor is open above a millihertz, so loop gain, closed-loop gain and noise are unchanged. A bench that holds the choppers without such a DC path will find the outputs at the rails.
