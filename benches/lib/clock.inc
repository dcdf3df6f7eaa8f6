* CHOPPING CLOCK
* 40 kHz, 5 ns edges, 100 ns between one phase's fall and the other's rise,
* each phase through the clock generator's output resistance (a kit x2
* driver, about 2 kOhm). ph1 starts high so that the operating point has
* every chopper closed.
vph1 ph1_drv 0 pulse({vdd} 0 12.445u 5n 5n 12.6u 25u)
vph2 ph2_drv 0 pulse(0 {vdd} 12.55u 5n 5n 12.39u 25u)
rph1 ph1_drv ph1 2k noisy=0
rph2 ph2_drv ph2 2k noisy=0

* RESET
* rst_n is released at 40 us, mid-phase, 10 us ahead of a ph1 rise; the
* logic lets it go on ph1 edges (see doc/notes/reset-release-timestep.md).
vrst rst_n_drv 0 pwl(0 0 40u 0 40.005u {vdd})
rrst rst_n_drv rst_n 2k noisy=0

* STEP CONTROL AT THE PH1 EDGES
* Bench-only pulses put a corner every 0.5 ns across each 5 ns ph1 edge, so
* that the time step there stays near 0.25 ns or less. On the bare linear
* ramp the step grew to 1 ns while the flops' clock inverters switched, and
* Newton landed on a latch's other stable state (Range flops: latches
* flipped at ph1 edges). The pulses drive only their own resistor.
vedge1 edge1 0 pulse(0 1 12.445u 0.5n 0.5n 0.5n 25u)
vedge2 edge2 edge1 pulse(0 1 12.447u 0.5n 0.5n 0.5n 25u)
vedge3 edge3 edge2 pulse(0 1 12.449u 0.5n 0.5n 0.5n 25u)
vedge4 edge4 edge3 pulse(0 1 25.05u 0.5n 0.5n 0.5n 25u)
vedge5 edge5 edge4 pulse(0 1 25.052u 0.5n 0.5n 0.5n 25u)
vedge6 edge6 edge5 pulse(0 1 25.054u 0.5n 0.5n 0.5n 25u)
redge edge6 0 1k noisy=0
