* phachop CMRR at 200 Hz in the high-gain range, one mismatch sample
.include netlist/channel.spice
.include benches/lib/electrodes.inc
.include benches/lib/oploop_core.inc
.include benches/lib/phases.inc

* STIMULUS
* 1 mVpp differential and 100 mVpp common mode at 200 Hz, each switched on
* by the deck (tone_d, tone_c). Both are off while the servo start is
* searched.
.param tone_d = 0 tone_c = 0
vsig vsig 0 sin(0 {tone_d*0.5m} 200)
vcmsig vcmsig 0 sin(0 {tone_c*50m} 200)
vhgq hg_q_drv 0 {vdd}
vhgqn hg_qn_drv 0 0

xdut vdd vss inp inn outp outn outp outn outp outn vcmfb vcmfb
+ c1 c1_n c2 c2_n d1 d2 hg_q hg_qn rst channel_core

* SERVO START
* Each sample's own offset needs its own servo state. Two 0.5 ms runs each
* move the servo outputs (hpset, differential) by the output's mean over
* the servo's gain Chp/Cfb, from a start at zero.
.param hpset = 0

.control
* A 2 ms pseudo-transient settles the nanoampere reference nodes wherever
* the true operating point fails. Its sources ramp over 100 us: from a
* standing start the pseudo-transient of one sample stopped on "timestep
* too small" with the drawn OTA's merged netlist.
optran 1 1 1 1u 2m 100u
save v(outp) v(outn) v(sp) v(sn) v(inp) v(inn)

* SEARCH
* Figures are kept in shell variables, because every tran makes a new plot.
* A sample's start can put the output on a rail, where its mean says only
* the sign, so a railed run moves the servo start by a whole linear range
* (1.2 V over the servo's gain). The search stops once the mean is within
* 50 mV, after four runs at most. Every run ends in a reset, because a
* transient that follows another without one starts Newton from the last
* point and can settle elsewhere.
set hp = 0
set servo_gain = 40
repeat 4
  tran 0.5u 0.5m 0 0.5u
  let vo = v(outp) - v(outn)
  meas tran odc avg vo from=0.25m to=0.5m
  let step = -odc/$servo_gain
  if abs(odc) gt 0.9
    let step = -1.2/$servo_gain*odc/abs(odc)
  end
  let settled = abs(odc) lt 0.05
  if settled
    let step = 0
  end
  let next = $hp + step
  set hp = "$&next"
  set settled = "$&settled"
  alterparam hpset = $hp
  reset
  if $settled
    break
  end
end
echo "hp_v = $hp"
echo "settled = $settled"

* RUNS
* Three runs from the searched start: no tone, the differential tone, and
* both tones. Each holds the same settling, so the second less the first is
* the differential response alone, and the third less the second the
* common-mode response alone, some 80 dB under it. sine_fit reads both bare
* over 1 ms after 0.4 ms.
tran 0.5u 1.4m 0 0.5u
let vo = v(outp) - v(outn)
linearize vo
set quiet_plot = "$curplot"

alterparam tone_d = 1
reset
tran 0.5u 1.4m 0 0.5u
let vo = v(outp) - v(outn)
let vd = v(sp) - v(sn)
linearize vo vd
set diff_plot = "$curplot"

alterparam tone_c = 1
reset
tran 0.5u 1.4m 0 0.5u
let vo = v(outp) - v(outn)
let vc = (v(inp) + v(inn))/2
linearize vo vc
let vo_cm = vo - {$diff_plot}.vo
let vo_d = {$diff_plot}.vo - {$quiet_plot}.vo
let vd = {$diff_plot}.vd
set wr_singlescale
set wr_vecnames
wrdata wave.txt vo_d vd vo_cm vc
.endc
.end
