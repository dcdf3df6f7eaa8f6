* CHOPPERS HELD IN PHASE 1
* The logic is left out and its outputs are driven directly: reset released,
* range from the deck's hg, choppers in phase 1, demodulator in d1.
vc1 c1 0 {vdd}
vc1n c1_n 0 0
vc2 c2 0 0
vc2n c2_n 0 {vdd}
vd1 d1 0 {vdd}
vd2 d2 0 0
vrst rst 0 0
