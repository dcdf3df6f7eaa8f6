* phachop high-gain gain shift with vos of electrode offset, servo started settled
.include netlist/channel.spice
.include benches/lib/electrodes.inc
.include benches/lib/oploop_core.inc
.include benches/lib/phases.inc

* STIMULUS
* vos of differential DC under a 1 mVpp 200 Hz tone, high gain. Reset is
* held released from t = 0, so nothing clears the integrator. The tone is
* off (tone = 0) while the servo start is searched.
.param tone = 0
vsig vsig 0 sin({vos} {tone*0.5e-3} 200)
vcmsig vcmsig 0 0
vhgq hg_q 0 {vdd}
vhgqn hg_qn 0 0

xdut vdd vss inp inn outp outn outp outn outp outn vcmfb vcmfb
+ c1 c1_n c2 c2_n d1 d2 hg_q hg_qn rst channel_core

* SERVO START
* The servo outputs start at hpset, differential, around their common mode.
* Settled, Chp cancels Cin's offset charge, so the seed is -vos Cin/Chp; one
* 0.5 ms run then corrects it by the output's mean over the servo's gain Chp/Cfb.
.param hpset = {-2.5*vos}
.csparam hpseed = {-2.5*vos}

.control
* A 2 ms pseudo-transient settles the nanoampere reference nodes wherever
* the true operating point fails.
optran 1 1 1 1u 2m 0
save v(outp) v(outn) v(sp) v(sn) v(xdut.vip) v(xdut.vin) v(xdut.hpp) v(xdut.hpn) v(vdd)

* SEARCH
* Figures are kept in shell variables, because every tran makes a new plot.
set hp = "$&hpseed"
set servo_gain = 40
tran 0.5u 0.5m 0 0.5u
let vo = v(outp) - v(outn)
meas tran odc avg vo from=0.25m to=0.5m
let next = $hp - odc/$servo_gain
set hp = "$&next"
echo "hp_v = $hp"

* GAIN WITH THE OFFSET
alterparam hpset = $hp
alterparam tone = 1
reset
tran 0.5u 2m 0 0.5u
let vo = v(outp) - v(outn)
let vi = v(sp) - v(sn)
set wr_singlescale
set wr_vecnames
wrdata wave.txt vo vi

* VIRTUAL GROUND 1 US AFTER CHOPPER EDGES
let vg = v(xdut.vip) - v(xdut.vin)
meas tran vg1 find vg at=1.52605m
meas tran vg2 find vg at=1.53855m
meas tran vg3 find vg at=1.55205m
meas tran vg4 find vg at=1.56355m
let vg_step_mv = 1000*max(max(abs(vg1), abs(vg2)), max(abs(vg3), abs(vg4)))

* SERVO RANGE
* Margin of the settled outputs from 0.15 V inside either rail, the class-AB
* stage's swing.
meas tran hpp avg v(xdut.hpp) from=0.5m to=2m
meas tran hpn avg v(xdut.hpn) from=0.5m to=2m
meas tran vsup avg v(vdd) from=0.5m to=2m
let servo_margin_mv = 1000*min(min(hpp, hpn) - 0.15, vsup - 0.15 - max(hpp, hpn))
echo "vg_step_mv = $&vg_step_mv"
echo "servo_margin_mv = $&servo_margin_mv"

* OFFSET-FREE GAIN
alterparam vos = 0
alterparam hpset = 0
reset
tran 0.5u 2m 0 0.5u
let vo0 = v(outp) - v(outn)
let vi0 = v(sp) - v(sn)
wrdata wave0.txt vo0 vi0
.endc
.end
