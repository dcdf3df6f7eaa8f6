* phachop CMRR at 200 Hz in the high-gain range, one mismatch sample
.include netlist/channel.spice
.include benches/lib/electrodes.inc
.include benches/lib/oploop_core.inc
.include benches/lib/phases.inc

* STIMULUS
* 1 mVpp differential until 2.5 ms, ending on a zero crossing, then 100 mVpp
* common mode. sine_fit reads 1 to 2.5 ms and 3 to 4.5 ms. The tones are
* off (tone = 0) while the servo start is searched.
.param tone = 0
bsig vsig 0 v = time < 2.5m ? tone*0.5m*sin(2*pi*200*time) : 0
bcm vcmsig 0 v = time < 2.5m ? 0 : tone*50m*sin(2*pi*200*(time - 2.5m))
vhgq hg_q 0 {vdd}
vhgqn hg_qn 0 0

xdut vdd vss inp inn outp outn outp outn outp outn vcmfb vcmfb
+ c1 c1_n c2 c2_n d1 d2 hg_q hg_qn rst channel_core

* SERVO START
* Each sample's own offset needs its own servo state. Two 0.5 ms runs each
* move the servo outputs (hpset, differential) by the output's mean over
* the servo's gain Chp/Cfb, from a start at zero.
.param hpset = 0

.control
* A 2 ms pseudo-transient settles the nanoampere reference nodes wherever
* the true operating point fails.
optran 1 1 1 1u 2m 0
save v(outp) v(outn) v(sp) v(sn) v(inp) v(inn)

* SEARCH
* Figures are kept in shell variables, because every tran makes a new plot.
set hp = 0
set servo_gain = 40
repeat 2
  tran 0.25u 0.5m 0 0.25u
  let vo = v(outp) - v(outn)
  meas tran odc avg vo from=0.25m to=0.5m
  let next = $hp - odc/$servo_gain
  set hp = "$&next"
  alterparam hpset = $hp
  reset
end
echo "hp_v = $hp"

alterparam tone = 1
reset
tran 0.25u 4.5m 0 0.25u
let vo = v(outp) - v(outn)
let vd = v(sp) - v(sn)
let vc = (v(inp) + v(inn))/2
set wr_singlescale
set wr_vecnames
wrdata wave.txt vo vd vc
.endc
.end
