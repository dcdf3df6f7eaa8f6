* phachop power-up: a 100 Hz high-gain tone through the channel from a 0 V supply
.include netlist/channel.spice
.include benches/lib/clock.inc

* SUPPLY RAMP
* No node is preset or held, so the transient starts from the unpowered
* circuit.
.param tramp = 10u trelease = 65u tstop = 0.8m
vdd vdd 0 pwl(0 0 {tramp} {vdd})
vss vss 0 0

* ELECTRODES
* As in the other channel benches, except that the common mode comes up with
* the supply, as from a driven reference electrode.
.param tone = 0
vcm ecm 0 pwl(0 0 {tramp} {vdd/2})
vsig vsig 0 sin(0 {tone*20u} 100)
ep sp ecm vsig 0 0.5
en sn ecm vsig 0 -0.5
rsp sp inp 10k noisy=0
rsn sn inn 10k noisy=0
cloadp outp 0 2p
cloadn outn 0 2p

* RANGE
* hg is strapped to the supply, so it rises with it.
vhg hg_drv 0 pwl(0 0 {tramp} {vdd})
rhg hg_drv hg 2k

* RESET
* rst_n is released 55 us after the ramp, by which time the OTA's reset
* buffer has brought both inputs to vcm_in at every corner. The release is
* mid-phase, 10 us ahead of a ph1 rise, as in the clock file, whose own
* rst_n release at 40 us is left unconnected here.
vrst_hold rst_hold_drv 0 pwl(0 0 {trelease} 0 {trelease + 5n} {vdd})
rrst_hold rst_hold_drv rst_hold 2k

xdut vdd vss inp inn outp outn ph1 ph2 hg rst_hold channel

.csparam t_stop = {tstop}
.csparam t_check = {trelease - 1u}
.csparam t_release = {trelease}
.csparam vdd_level = {vdd}

.control
save v(outp) v(outn) v(sp) v(sn) v(vdd) v(xdut.rst)
save v(xdut.xcore.vip) v(xdut.xcore.vin) v(xdut.xcore.vcm_in)
save @n.xdut.xcore.xbias.xmn2.nsg13_hv_nmos[ids]

* QUIET RUN
tran 0.5u $&t_stop 0 0.5u
let iref = @n.xdut.xcore.xbias.xmn2.nsg13_hv_nmos[ids]
let vip_in = v(xdut.xcore.vip) - v(xdut.xcore.vcm_in)
let vin_in = v(xdut.xcore.vin) - v(xdut.xcore.vcm_in)
let vo = v(outp) - v(outn)
let vi = v(sp) - v(sn)

* CONDITIONS AT THE RELEASE
* 1 us before rst_n rises, the supply must be up, the bias core running
* and both inputs at vcm_in, and rst must fall after rst_n rises. Otherwise
* no waveform is written and the gain has no figure.
let vdd_rel = -1
let iref_rel = -1
let vip_rel = 1
let vin_rel = 1
let t_rst = -1
meas tran vdd_rel find v(vdd) at=$&t_check
meas tran iref_rel find iref at=$&t_check
meas tran vip_rel find vip_in at=$&t_check
meas tran vin_rel find vin_in at=$&t_check
let half = vdd_level / 2
meas tran t_rst when v(xdut.rst)=$&half fall=1 td=$&t_release
let iref_rel_ua = iref_rel * 1e6
let vip_rel_mv = vip_rel * 1e3
let vin_rel_mv = vin_rel * 1e3
let t_rst_us = t_rst * 1e6
echo "iref_release_ua = $&iref_rel_ua"
echo "vip_release_mv = $&vip_rel_mv"
echo "vin_release_mv = $&vin_rel_mv"
echo "t_rst_us = $&t_rst_us"
set ready = 1
if vdd_rel < 0.99 * vdd_level | iref_rel < 0.1u | abs(vip_rel) > 5m | abs(vin_rel) > 5m | t_rst < t_release
  echo "power_up: the bias is not up, the inputs are not at vcm_in or rst did not fall"
  set ready = 0
end

set t_rst_quiet = $&t_rst
linearize vo vi
set quiet_plot = "$curplot"

* RUN WITH THE TONE
* Same start and release, so the difference of the two runs holds the
* tone's response alone. sine_fit reads it bare over 0.3 ms from 0.5 ms,
* 400 us after rst falls.
alterparam tone = 1
reset
tran 0.5u $&t_stop 0 0.5u

* Both runs must leave reset on the same edge, or the difference holds the
* release's settling.
let t_rst_tone = -1
let half = vdd_level / 2
meas tran t_rst_tone when v(xdut.rst)=$&half fall=1 td=$&t_release
if abs(t_rst_tone - $t_rst_quiet) > 1n
  echo "power_up: rst fell at $&t_rst_tone s with the tone and at $t_rst_quiet s without"
  set ready = 0
end

let vo = v(outp) - v(outn)
let vi = v(sp) - v(sn)
linearize vo vi
let dvo = vo - {$quiet_plot}.vo
let dvi = vi - {$quiet_plot}.vi
set wr_singlescale
set wr_vecnames
if $ready > 0
  wrdata wave.txt dvo dvi
end
.endc
.end
