* CHOPPING CLOCK
* 40 kHz, 5 ns edges, 100 ns between one phase's fall and the other's rise,
* each phase through the clock generator's output resistance (a kit x2
* driver, about 2 kOhm). ph1 starts high so that the operating point has
* every chopper closed.
vph1 ph1_drv 0 pulse({vdd} 0 12.445u 5n 5n 12.6u 25u)
vph2 ph2_drv 0 pulse(0 {vdd} 12.55u 5n 5n 12.39u 25u)
rph1 ph1_drv ph1 2k
rph2 ph2_drv ph2 2k

* RESET
* rst_n is released at 40 us, mid-phase, 10 us ahead of a ph1 rise; the
* logic lets it go on ph1 edges (see doc/notes/reset-release-timestep.md).
vrst rst_n_drv 0 pwl(0 0 40u 0 40.005u {vdd})
rrst rst_n_drv rst_n 2k
