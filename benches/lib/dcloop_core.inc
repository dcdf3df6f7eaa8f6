* DC LOOP FOR THE OPERATING POINT
* Cin and Cfb leave the OTA open at DC, so its operating point has no loop.
* Bench-only 1 EH inductors close one from the outputs to the OTA inputs at
* DC; they are open above a millihertz and carry only their start current.
bdcp dcp 0 v = v(xdut.vcm_in) + v(outn) - v(xdut.vcm_out)
bdcn dcn 0 v = v(xdut.vcm_in) + v(outp) - v(xdut.vcm_out)
ldcp dcp xdut.vip 1e18
ldcn dcn xdut.vin 1e18
