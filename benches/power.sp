* phachop supply power, mean over a transient, range set by hg
.include netlist/channel.spice
.include benches/lib/clock.inc

* SUPPLY RAMP
* The run starts from the unpowered circuit, with no aid on any node,
* because no operating point of the whole channel at full supply is found
* reliably in low gain. rst_n is released on its own line once the inputs
* have settled at vcm_in; the clock file's 40 us release is left open.
.param tramp = 10u trelease = 65u
vdd vdd 0 pwl(0 0 {tramp} {vdd})
vss vss 0 0

* ELECTRODES
vcm ecm 0 pwl(0 0 {tramp} {vdd/2})
rsp ecm inp 10k noisy=0
rsn ecm inn 10k noisy=0
cloadp outp 0 2p
cloadn outn 0 2p

* RANGE AND RESET
vhg hg_drv 0 pwl(0 0 {tramp} {hg*vdd})
rhg hg_drv hg 2k
vrst_hold rst_hold_drv 0 pwl(0 0 {trelease} 0 {trelease + 5n} {vdd})
rrst_hold rst_hold_drv rst_hold 2k

xdut vdd vss inp inn outp outn ph1 ph2 hg rst_hold channel

.control
save i(vdd) v(vdd)
tran 0.5u 2m 0 0.5u

* MEAN OVER 10 CHOPPER PERIODS
* After the ramp the servo's outputs sit 0.15 V above vmid and it draws
* about 125 uA, until some 1.2 ms after the ramp whenever rst_n is released
* (Servo: supply current after power-up). The mean of the 10 periods before must agree within 1 %,
* or the supply current has not settled and no figure is printed.
let psup = -v(vdd)*i(vdd)
let pavg = -1
let pearly = -1
meas tran pearly avg psup from=1.5m to=1.75m
meas tran pavg avg psup from=1.75m to=2m
if pavg <= 0 | pearly <= 0
  echo "power: measure failed"
else
  if abs(pavg - pearly) > 0.01*pavg
    echo "power: not settled, $&pearly W before $&pavg W"
  else
    let power_uw = 1e6*pavg
    echo "power_uw = $&power_uw"
  end
end
.endc
.end
