* DC LOOPS FOR THE OPERATING POINT
* Cin, Cfb and Chp leave the OTA and the servo integrator open at DC, so
* their operating point has no loop. Bench-only switches close the OTA's
* from its outputs to its inputs, hold the integrator's inputs at its
* reference, each read through an unloaded copy (a linear controlled
* source), and tie the integrator's outputs to each other. All open 3 ns
* into the transient, before the first edge.
eopc opc 0 xdut.xcore.vcm_in 0 1
eopp opp opc outn xdut.xcore.vcm_out 1
eopn opn opc outp xdut.xcore.vcm_out 1
esref sref 0 xdut.xcore.xservo.l1r 0 1

* The switches open at 3 ns only to move the fast_hot run off numerical
* failures of the logic on ph1 falls. Opened at 1 ns, it stopped with
* "timestep too small" at 62.45 us, and at 2 ns both range flops flipped at
* 512.45 us (Channel bench: no operating point at slow_cold).
vopen open 0 pwl(0 1 3n 1 4n 0)

sopp opp xdut.xcore.vip open 0 opsw
sopn opn xdut.xcore.vin open 0 opsw
ssump sref xdut.xcore.xservo.sump open 0 opsw
ssumn sref xdut.xcore.xservo.sumn open 0 opsw

* The servo outputs are tied to each other and not held at vmid, so that
* the servo's own common-mode loop sets their level. Held at vmid, that
* loop runs open from its sense node and the operating point was lost at
* tt once the schematics carried their wire loads (Wire loads: operating
* points lost in the channel benches).
shpx xdut.xcore.hpp xdut.xcore.hpn open 0 opsw
.model opsw sw vt=0.5 vh=0 ron=1k roff=1e18
