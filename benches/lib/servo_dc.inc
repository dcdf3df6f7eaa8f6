* SERVO DC POINT
* With the choppers held the servo integrator has no DC loop. Bench-only
* 1 EH inductors hold its outputs at the offset-free settled value (vcm_out
* on both sides) and its inputs at its reference; they are open at every
* frequency of interest.
lservop xdut.hpp xdut.vcm_out 1e18
lservon xdut.hpn xdut.vcm_out 1e18
lsump xdut.xservo.sump xdut.xservo.l1r 1e18
lsumn xdut.xservo.sumn xdut.xservo.l1r 1e18
