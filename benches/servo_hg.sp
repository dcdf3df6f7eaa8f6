* phachop high-gain gain shift with vos of electrode offset, servo started settled
.include netlist/channel.spice
.include benches/lib/electrodes.inc
.include benches/lib/oploop_core.inc
.include benches/lib/phases.inc

* STIMULUS
* vos of differential DC under a 1 mVpp 200 Hz tone, high gain. Reset is
* held released from t = 0, so nothing clears the integrator.
vsig vsig 0 sin({vos} 0.5m 200)
vcmsig vcmsig 0 0
vhgq hg_q 0 {vdd}
vhgqn hg_qn 0 0

xdut vdd vss inp inn outp outn outp outn outp outn vcmfb vcmfb
+ c1 c1_n c2 c2_n d1 d2 hg_q hg_qn rst channel_core

* SERVO START
* The servo outputs start at hpset, differential, around vcm_out. Settled,
* Chp cancels Cin's offset charge, so the seed is -vos Cin/Chp; one 1 ms
* run then corrects it by the output's mean.
.param hpset = {-2*vos}
.csparam hpseed = {-2*vos}

.control
* A 2 ms pseudo-transient settles the nanoampere reference nodes wherever
* the true operating point fails.
optran 1 1 1 1u 2m 0
save v(outp) v(outn) v(sp) v(sn) v(xdut.vip) v(xdut.vin) v(xdut.hpp) v(xdut.hpn) v(vdd)

* SEARCH
* Figures are kept in shell variables, because every tran makes a new plot.
set hp = "$&hpseed"
tran 0.25u 1m 0 0.25u
let vo = v(outp) - v(outn)
meas tran odc avg vo from=0.5m to=1m
let next = $hp - odc/50
set hp = "$&next"
alterparam hpset = $hp
reset
echo "hp_v = $hp"

* GAIN WITH THE OFFSET
tran 0.25u 6.05m 0 0.25u
let vo = v(outp) - v(outn)
let vi = v(sp) - v(sn)
let wt = 2*pi*200*time
let vosn = vo*sin(wt)
let voc = vo*cos(wt)
let vis = vi*sin(wt)
let vic = vi*cos(wt)
meas tran os integ vosn from=1.05m to=6.05m
meas tran oc integ voc from=1.05m to=6.05m
meas tran is integ vis from=1.05m to=6.05m
meas tran ic integ vic from=1.05m to=6.05m
let gain_db = 10*log10((os^2 + oc^2)/(is^2 + ic^2))
set gain = "$&gain_db"

* VIRTUAL GROUND 1 US AFTER CHOPPER EDGES
let vg = v(xdut.vip) - v(xdut.vin)
meas tran vg1 find vg at=5.02605m
meas tran vg2 find vg at=5.03855m
meas tran vg3 find vg at=5.05205m
meas tran vg4 find vg at=5.06355m
let vg_step_mv = 1000*max(max(abs(vg1), abs(vg2)), max(abs(vg3), abs(vg4)))

* SERVO RANGE
* Margin of the settled outputs from 0.25 V inside either rail, where the
* class-AB output stage leaves saturation.
meas tran hpp avg v(xdut.hpp) from=1.05m to=6.05m
meas tran hpn avg v(xdut.hpn) from=1.05m to=6.05m
meas tran vsup avg v(vdd) from=1.05m to=6.05m
let servo_margin_mv = 1000*min(min(hpp, hpn) - 0.25, vsup - 0.25 - max(hpp, hpn))
echo "vg_step_mv = $&vg_step_mv"
echo "servo_margin_mv = $&servo_margin_mv"

* OFFSET-FREE GAIN
alterparam vos = 0
alterparam hpset = 0
reset
tran 0.25u 6.05m 0 0.25u
let vo = v(outp) - v(outn)
let vi = v(sp) - v(sn)
let wt = 2*pi*200*time
let vosn = vo*sin(wt)
let voc = vo*cos(wt)
let vis = vi*sin(wt)
let vic = vi*cos(wt)
meas tran os0 integ vosn from=1.05m to=6.05m
meas tran oc0 integ voc from=1.05m to=6.05m
meas tran is0 integ vis from=1.05m to=6.05m
meas tran ic0 integ vic from=1.05m to=6.05m
let gain0_db = 10*log10((os0^2 + oc0^2)/(is0^2 + ic0^2))

let gain_shift_db = abs($gain - gain0_db)
echo "gain_db = $gain"
echo "gain0_db = $&gain0_db"
echo "gain_shift_db = $&gain_shift_db"
.endc
.end
