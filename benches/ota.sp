* ota open-loop gain and input-referred noise at the chopping frequency, demodulator held
.include build/xschem/bias.spice

vdd vdd 0 {vdd}

* REFERENCES
* The bias block runs only as a reference: vcm_in and the output common-mode
* target are read from it by sources, and its current outputs sink from vdd.
xref vdd 0 ib_ref ib_cmfb ib_servo vcm_in_ref vcm_out_ref vmid bias
vib_ref vdd ib_ref 0
vib_cmfb vdd ib_cmfb 0
vib_servo vdd ib_servo 0
bvcm_in vcm_in 0 v = v(vcm_in_ref)

* DEVICE UNDER TEST
* ib is the bias block's ib_ota, a 0.5 uA sink. The demodulator is held in
* d1 and the reset switches are open.
xdut vdd 0 vip vin outp outn vcmfb d1 d2 ib vcm_in rst ota
iib ib 0 0.5u
vd1 d1 0 {vdd}
vd2 d2 0 0
vrst rst 0 0

* DC LOOPS
* The output common mode is held at vcm_out by an ideal stand-in for the
* CMFB block, and 1e18 H inductors close a unity differential loop at DC
* only, so the open-loop gain is measured above a millihertz.
bcm vcmfb 0 v = max(0, min(v(vdd), 0.4 + 200 * ((v(outp) + v(outn)) / 2 - v(vcm_out_ref))))
bdcp dcp 0 v = v(vcm_in) + v(outn) - v(vcm_out_ref)
bdcn dcn 0 v = v(vcm_in) + v(outp) - v(vcm_out_ref)
ldcp dcp vip 1e18
ldcn dcn vin 1e18

* STIMULUS
vsig sig 0 dc 0 ac 1
esigp sigp 0 sig 0 0.5
esign sign 0 sig 0 -0.5
cinp sigp vip 1
cinn sign vin 1

.control
set num_threads=1
op
print v(outp) v(outn) v(vip) v(vin) v(vcmfb) v(vcm_in) v(xdut.fold_a) v(xdut.src_p) v(xdut.tail)

* BALANCE
* The DC loop hides any input offset, so the figure is printed only if the
* offset it had to supply is within 3 sigma of the pair's 0.7 mV budget and
* the outputs sit at their common-mode target. A pair that lost fingers, a
* missing sink or crossed wires fail here even where the noise looks fine.
let vos = v(vip) - v(vin)
let cm_error = (v(outp) + v(outn)) / 2 - v(vcm_out_ref)
let vos_uv = vos * 1e6
let cm_error_mv = cm_error * 1e3
echo "input offset $&vos_uv uV, output common-mode error $&cm_error_mv mV"
set balanced = 0
if abs(vos) < 2.1e-3 & abs(cm_error) < 20e-3
  set balanced = 1
end

ac dec 10 0.01 1meg
let gdb = db(v(outp) - v(outn))
meas ac g0 find gdb at=0.1
meas ac g40k find gdb at=40k
echo "gain_db = $&g0"
echo "gain40k_db = $&g40k"

noise v(outp,outn) vsig lin 1 40k 40k
setplot noise1
let nv = inoise_spectrum * 1e9
if $balanced > 0
  echo "noise_nv = $&nv"
else
  echo "no noise figure: the operating point is not balanced"
end
.endc
.end
