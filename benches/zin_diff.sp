* phachop differential input impedance, chopper running, high gain
.include netlist/channel.spice
.include benches/lib/electrodes.inc
.include benches/lib/oploop_core.inc
.include benches/lib/phases.inc

* STIMULUS
* 1 mV of differential DC, switched on by the deck (step). The input
* chopper turns Cin into a switched-capacitor resistor, so the mean input
* current over whole chopper periods gives the impedance at 50 and 200 Hz,
* where Cin's own reactance is far larger.
.param step = 0
vsig vsig 0 {step*1m}
vcmsig vcmsig 0 0
vhgq hg_q_drv 0 {vdd}
vhgqn hg_qn_drv 0 0

.param hpset = 0

xdut vdd vss inp inn outp outn outp outn outp outn vcmfb vcmfb
+ c1 c1_n c2 c2_n d1 d2 hg_q hg_qn rst channel_core

.control
optran 1 1 1 1u 2m 0
save v(sp) v(spr) v(sn) v(snr)

* RUNS WITHOUT AND WITH THE STEP
* The difference of the two runs' mean current over eight chopper periods.
tran 0.1u 0.3m 0 0.1u
let ip = (v(sp) - v(spr))/10k
meas tran ip0 avg ip from=0.1m to=0.3m
set ip0 = "$&ip0"

alterparam step = 1
reset
tran 0.1u 0.3m 0 0.1u
let ip = (v(sp) - v(spr))/10k
let vd = v(sp) - v(sn)
meas tran ip1 avg ip from=0.1m to=0.3m
meas tran vd1 avg vd from=0.1m to=0.3m
let zdiff = vd1/(ip1 - $ip0)
let zdiff_mohm = zdiff/1e6
echo "zin_diff_mohm = $&zdiff_mohm"
.endc
.end
