* DC LOOPS FOR THE OPERATING POINT
* Cin, Cfb and Chp leave the OTA and the servo integrator open at DC, so
* their operating point has no loop. Bench-only switches close the OTA's
* from its outputs to its inputs, hold the integrator's inputs at its
* reference and its outputs at hpset (differential) around vmid, and open
* 1 ns into the transient, before the first chopper edge. The deck sets hpset.
bopp opp 0 v = v(aid)*(v(xdut.vcm_in) + v(outn) - v(xdut.vcm_out))
bopn opn 0 v = v(aid)*(v(xdut.vcm_in) + v(outp) - v(xdut.vcm_out))
bhpp hppop 0 v = v(aid)*(v(xdut.vmid) + hpset/2)
bhpn hpnop 0 v = v(aid)*(v(xdut.vmid) - hpset/2)
bsref sref 0 v = v(aid)*v(xdut.xservo.l1r)
vopen open 0 pwl(0 1 1n 1 2n 0)

* The copies fall to zero 2 ns after the switches open, so that no bench
* node follows the channel's chopper edges. Copies that tracked outp and
* outn stopped servo_hg with "timestep too small" at node opp.
vaid aid 0 pwl(0 1 3n 1 4n 0)
sopp opp xdut.vip open 0 opsw
sopn opn xdut.vin open 0 opsw
ssump sref xdut.xservo.sump open 0 opsw
ssumn sref xdut.xservo.sumn open 0 opsw
shpp hppop xdut.hpp open 0 opsw
shpn hpnop xdut.hpn open 0 opsw
.model opsw sw vt=0.5 vh=0 ron=1k roff=1e18
