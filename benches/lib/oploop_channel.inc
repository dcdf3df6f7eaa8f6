* DC LOOPS FOR THE OPERATING POINT
* Cin, Cfb and Chp leave the OTA and the servo integrator open at DC, so
* their operating point has no loop. Bench-only switches close the OTA's
* from its outputs to its inputs, hold the integrator's inputs at its
* reference and its outputs at vmid, each read through an unloaded copy
* (a linear controlled source), and open 1 ns into the transient, before
* the first edge.
eopc opc 0 xdut.xcore.vcm_in 0 1
eopp opp opc outn xdut.xcore.vcm_out 1
eopn opn opc outp xdut.xcore.vcm_out 1
ehpm hpmop 0 xdut.xcore.vmid 0 1
esref sref 0 xdut.xcore.xservo.l1r 0 1
vopen open 0 pwl(0 1 1n 1 2n 0)
sopp opp xdut.xcore.vip open 0 opsw
sopn opn xdut.xcore.vin open 0 opsw
ssump sref xdut.xcore.xservo.sump open 0 opsw
ssumn sref xdut.xcore.xservo.sumn open 0 opsw
shpp hpmop xdut.xcore.hpp open 0 opsw
shpn hpmop xdut.xcore.hpn open 0 opsw
.model opsw sw vt=0.5 vh=0 ron=1k roff=1e18
