* SERVO DC POINT
* With the choppers held the servo integrator has no DC loop. Bench-only
* 1 EH inductors hold its outputs at vmid and its integrating nodes at the
* reference follower's level, each read through an unloaded copy.
bsvmid svmid 0 v = v(xdut.vmid)
bsvref svref 0 v = v(xdut.xservo.l1r)
lservop xdut.hpp svmid 1e18
lservon xdut.hpn svmid 1e18
lsump xdut.xservo.sump svref 1e18
lsumn xdut.xservo.sumn svref 1e18
