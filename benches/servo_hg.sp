* phachop high-gain gain shift with vos of electrode offset, servo started settled
.include netlist/channel.spice
.include benches/lib/electrodes.inc
.include benches/lib/phases.inc

* STIMULUS
* vos of differential DC under a 1 mVpp 200 Hz tone, high gain. Reset is
* held released from t = 0, so nothing clears the integrator. The runs switch
* the tone (toneon), the offset and the servo start with alter, because
* alterparam re-reads the kit's libraries, about 2.5 minutes a time.
vsig vsig vtone dc {vos}
btone vtone 0 v = v(toneon)*0.5e-3*sin(6.283185307*200*time)
vtoneon toneon 0 0
vcmsig vcmsig 0 0
vhgq hg_q_drv 0 {vdd}
vhgqn hg_qn_drv 0 0

xdut vdd vss inp inn outp outn outp outn outp outn vcmfb vcmfb
+ c1 c1_n c2 c2_n d1 d2 hg_q hg_qn rst channel_core

* ELECTRODES
* 10 kOhm a side unless the deck is given relp and reln (the sweep outside
* the sign-off).
.param relp = 10k reln = 10k
.csparam relp_set = {relp}
.csparam reln_set = {reln}

* SERVO START
* The servo outputs start at hpset, differential, around their common mode.
* Settled, Chp cancels Cin's offset charge, so the seed is -vos Cin/Chp; one
* 0.3 ms run then corrects it by the output's mean over the servo's gain Chp/Cfb.
.csparam hpseed = {-2.5*vos}
vhpset hpset 0 {-2.5*vos}

* DC LOOPS FOR THE OPERATING POINT
* The aids of the core benches, with the servo's hold level taken from the
* source vhpset so that alter can move it. Bench-only switches close the
* OTA's loop from its outputs to its inputs, hold the integrator's inputs at
* its reference and its outputs at hpset around vmid, and open 1 ns into the
* transient. The copies fall to zero 2 ns after the switches open, so that no
* bench node follows the chopper edges.
bopp opp 0 v = v(aid)*(v(xdut.vcm_in) + v(outn) - v(xdut.vcm_out))
bopn opn 0 v = v(aid)*(v(xdut.vcm_in) + v(outp) - v(xdut.vcm_out))
bhpp hppop 0 v = v(aid)*(v(xdut.vmid) + v(hpset)/2)
bhpn hpnop 0 v = v(aid)*(v(xdut.vmid) - v(hpset)/2)
bsref sref 0 v = v(aid)*v(xdut.xservo.l1r)
vopen open 0 pwl(0 1 1n 1 2n 0)
vaid aid 0 pwl(0 1 3n 1 4n 0)
sopp opp xdut.vip open 0 opsw
sopn opn xdut.vin open 0 opsw
ssump sref xdut.xservo.sump open 0 opsw
ssumn sref xdut.xservo.sumn open 0 opsw
shpp hppop xdut.hpp open 0 opsw
shpn hpnop xdut.hpn open 0 opsw
.model opsw sw vt=0.5 vh=0 ron=1k roff=1e18

.control
* A 2 ms pseudo-transient settles the nanoampere reference nodes wherever
* the true operating point fails.
optran 1 1 1 1u 2m 0
alter rsp = relp_set
alter rsn = reln_set
save v(outp) v(outn) v(sp) v(sn) v(xdut.vip) v(xdut.vin)
save v(xdut.xservo.cresp) v(xdut.xservo.cresn) v(xdut.vcm_in)

* SEARCH
* Figures are kept in shell variables, because every tran makes a new plot.
set hp = "$&hpseed"
set servo_gain = 40
let odc = 1e30
tran 0.5u 0.3m 0 0.5u
let vo = v(outp) - v(outn)
meas tran odc avg vo from=0.15m to=0.3m
let search_ok = odc lt 1e29
let next = $hp - odc/$servo_gain
set search_ok = "$&search_ok"
set hp = "$&next"
echo "hp_v = $hp"

* Later starts skip the Newton and stepping passes, which fail here every
* time, and run the pseudo-transient alone from the last solution: a third
* less per start. Run from nothing, the same pass stops.
optran 0 0 0 1u 2m 0

* WITH THE OFFSET, NO TONE
* Each gain is the difference of two runs from one start, with and without
* the tone, so the start's settling cancels and sine_fit reads it bare over
* 0.4 ms after 0.3 ms.
alter vhpset dc = $hp
tran 0.5u 0.7m 0 0.5u
let vo = v(outp) - v(outn)
let vi = v(sp) - v(sn)
let vg = v(xdut.vip) - v(xdut.vin)

* VIRTUAL GROUND AT THE CHOPPER EDGES
* c1 rises at 0.60005 and 0.62505 ms, c2 at 0.61255 and 0.63755 ms.
let vg1 = 1e30
let vg2 = 1e30
let vg3 = 1e30
let vg4 = 1e30
let vgmax = 1e30
let vgmin = 1e30
meas tran vg1 find vg at=0.60105m
meas tran vg2 find vg at=0.61355m
meas tran vg3 find vg at=0.62605m
meas tran vg4 find vg at=0.63855m
meas tran vgmax max vg from=0.6m to=0.65m
meas tran vgmin min vg from=0.6m to=0.65m
let vg_ok = (vg1 lt 1e29) & (vg2 lt 1e29) & (vg3 lt 1e29) & (vg4 lt 1e29)
let vg_ok = vg_ok & (vgmax lt 1e29) & (vgmin lt 1e29)
let vg_step = 1000*max(max(abs(vg1), abs(vg2)), max(abs(vg3), abs(vg4)))
let vg_peak = 1000*max(abs(vgmax), abs(vgmin))
set vg_ok = "$&vg_ok"
set vg_step = "$&vg_step"
set vg_peak = "$&vg_peak"

* OUTPUT RIPPLE
* Peak to peak in each of four chopper periods, the largest kept.
let pp1 = 1e30
let pp2 = 1e30
let pp3 = 1e30
let pp4 = 1e30
meas tran pp1 pp vo from=0.6m to=0.625m
meas tran pp2 pp vo from=0.625m to=0.65m
meas tran pp3 pp vo from=0.65m to=0.675m
meas tran pp4 pp vo from=0.675m to=0.7m
let pp_ok = (pp1 lt 1e29) & (pp2 lt 1e29) & (pp3 lt 1e29) & (pp4 lt 1e29)
let ripple = 1000*max(max(pp1, pp2), max(pp3, pp4))
set pp_ok = "$&pp_ok"
set ripple = "$&ripple"

* VCM_IN KICK
let cmin_avg = 1e30
let cmin_max = 1e30
let cmin_min = 1e30
meas tran cmin_avg avg v(xdut.vcm_in) from=0.6m to=0.7m
meas tran cmin_max max v(xdut.vcm_in) from=0.6m to=0.7m
meas tran cmin_min min v(xdut.vcm_in) from=0.6m to=0.7m
let cm_ok = (cmin_avg lt 1e29) & (cmin_max lt 1e29) & (cmin_min lt 1e29)
let vcm_in_kick = 1000*max(cmin_max - cmin_avg, cmin_avg - cmin_min)
set cm_ok = "$&cm_ok"
set vcm_in_kick = "$&vcm_in_kick"

* SERVO RANGE
* The class-AB stage's own outputs, ahead of the charge-path resistors.
let hpp = 1e30
let hpn = 1e30
meas tran hpp avg v(xdut.xservo.cresp) from=0.3m to=0.7m
meas tran hpn avg v(xdut.xservo.cresn) from=0.3m to=0.7m
let hp_ok = (hpp lt 1e29) & (hpn lt 1e29)
set hp_ok = "$&hp_ok"
set hpp_v = "$&hpp"
set hpn_v = "$&hpn"

linearize vo vi
set quiet_plot = "$curplot"

* WITH THE OFFSET AND THE TONE
alter vtoneon dc = 1
tran 0.5u 0.7m 0 0.5u
let vo = v(outp) - v(outn)
let vi = v(sp) - v(sn)
linearize vo vi
let dvo = vo - {$quiet_plot}.vo
let dvi = vi - {$quiet_plot}.vi
set wr_singlescale
set wr_vecnames
wrdata wave.txt dvo dvi

* OFFSET-FREE PAIR
alter vtoneon dc = 0
alter vsig dc = 0
alter vhpset dc = 0
tran 0.5u 0.7m 0 0.5u
let vo0 = v(outp) - v(outn)
let vi0 = v(sp) - v(sn)
linearize vo0 vi0
set quiet0_plot = "$curplot"

alter vtoneon dc = 1
tran 0.5u 0.7m 0 0.5u
let vo0 = v(outp) - v(outn)
let vi0 = v(sp) - v(sn)
linearize vo0 vi0
let dvo0 = vo0 - {$quiet0_plot}.vo0
let dvi0 = vi0 - {$quiet0_plot}.vi0
wrdata wave0.txt dvo0 dvi0

* FIGURES
* A measure that failed leaves its figure out, so the row fails.
if $vg_ok
  echo "vg_step_mv = $vg_step"
  echo "vg_peak_mv = $vg_peak"
end
if $pp_ok
  echo "ripple_mvpp = $ripple"
end
if $cm_ok
  echo "vcm_in_kick_mv = $vcm_in_kick"
end
if $hp_ok & $search_ok
  echo "hpp_v = $hpp_v"
  echo "hpn_v = $hpn_v"
end
.endc
.end
