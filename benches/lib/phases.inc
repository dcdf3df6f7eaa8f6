* CHOPPER PHASES
* The logic's outputs come straight from the bench: c1 and c2 break before
* they make, d1 = not ph2 and d2 = not ph1 make before they break. Reset is
* released and the range is set by the deck. The channel benches run the
* logic itself.
vc1 c1 0 pulse({vdd} 0 12.445u 5n 5n 12.6u 25u)
vc1n c1_n 0 pulse(0 {vdd} 12.445u 5n 5n 12.6u 25u)
vc2 c2 0 pulse(0 {vdd} 12.55u 5n 5n 12.39u 25u)
vc2n c2_n 0 pulse({vdd} 0 12.55u 5n 5n 12.39u 25u)
vd1 d1 0 pulse({vdd} 0 12.55u 5n 5n 12.39u 25u)
vd2 d2 0 pulse(0 {vdd} 12.445u 5n 5n 12.6u 25u)
vrst rst 0 0
