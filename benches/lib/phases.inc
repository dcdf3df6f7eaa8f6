* CHOPPER PHASES
* The logic's outputs come from the bench: c1 and c2 break before they make,
* d1 = not ph2 and d2 = not ph1 make before they break. Each drives its node
* through the output resistance of the kit cell that drives it in chop_ctrl
* (about 0.5 kOhm for the x8 cells on c1 to c2_n, 2 kOhm for the x2 cells),
* from the liberty's delay slope at typical. Reset is released here; the
* deck sets the range on hg_q_drv and hg_qn_drv. The channel benches run
* the logic itself.
vc1 c1_drv 0 pulse({vdd} 0 12.445u 5n 5n 12.6u 25u)
vc1n c1_n_drv 0 pulse(0 {vdd} 12.445u 5n 5n 12.6u 25u)
vc2 c2_drv 0 pulse(0 {vdd} 12.55u 5n 5n 12.39u 25u)
vc2n c2_n_drv 0 pulse({vdd} 0 12.55u 5n 5n 12.39u 25u)
vd1 d1_drv 0 pulse({vdd} 0 12.55u 5n 5n 12.39u 25u)
vd2 d2_drv 0 pulse(0 {vdd} 12.445u 5n 5n 12.6u 25u)
vrst rst_drv 0 0
.include benches/lib/drivers.inc
