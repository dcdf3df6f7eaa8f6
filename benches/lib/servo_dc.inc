* SERVO DC POINT
* With the choppers held the servo integrator has no DC loop. A bench-only
* 1 EH inductor ties its two outputs at DC, so its own common-mode loop sets
* their level, and two more hold its integrating nodes at the reference
* follower's level, read through an unloaded copy.
bsvref svref 0 v = v(xdut.xservo.l1r)
lservo xdut.hpp xdut.hpn 1e18
lsump xdut.xservo.sump svref 1e18
lsumn xdut.xservo.sumn svref 1e18
