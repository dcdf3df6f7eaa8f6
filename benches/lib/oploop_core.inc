* DC LOOP FOR THE OPERATING POINT
* Cin and Cfb leave the OTA open at DC, so its operating point has no loop.
* Bench-only switches close one from the outputs to the OTA inputs for the
* operating point and open 1 ns into the transient, before the first edge.
bopp opp 0 v = v(xdut.vcm_in) + v(outn) - v(xdut.vcm_out)
bopn opn 0 v = v(xdut.vcm_in) + v(outp) - v(xdut.vcm_out)
vopen open 0 pwl(0 1 1n 1 2n 0)
sopp opp xdut.vip open 0 opsw
sopn opn xdut.vin open 0 opsw
.model opsw sw vt=0.5 vh=0 ron=1k roff=1e18
