* CHOPPERS HELD IN PHASE 1
* The logic is left out and its outputs are driven directly, through the
* kit drivers' output resistance: reset released, range from the deck's hg,
* choppers in phase 1, demodulator in d1.
vc1 c1_drv 0 {vdd}
vc1n c1_n_drv 0 0
vc2 c2_drv 0 0
vc2n c2_n_drv 0 {vdd}
vd1 d1_drv 0 {vdd}
vd2 d2_drv 0 0
vrst rst_drv 0 0
.include benches/lib/drivers.inc
