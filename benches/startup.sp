* phachop bias start-up for a supply ramp of tramp, clocks held
.include netlist/channel.spice

* SUPPLY RAMP
vdd vdd 0 pwl(0 0 {tramp} {vdd})
vss vss 0 0

* INPUTS
* Clocks held low and reset asserted; the electrodes sit at mid-supply.
vph1 ph1 0 0
vph2 ph2 0 0
vrst rst_n 0 0
vhg hg 0 0
vcm ecm 0 {vdd/2}
rsp ecm inp 10k
rsn ecm inn 10k
cloadp outp 0 2p
cloadn outn 0 2p

xdut vdd vss inp inn outp outn ph1 ph2 hg rst_n channel

.csparam tend = {tramp + 200u}

.control
* CORE CURRENT
* The beta multiplier's current is that of its degenerated device.
save @n.xdut.xcore.xbias.xmn2.nsg13_hv_nmos[ids]
tran 1n $&tend 0 1u
let iref = -1
meas tran iref find @n.xdut.xcore.xbias.xmn2.nsg13_hv_nmos[ids] at=$&tend
if iref < 0
  echo core current measure failed
else
  let iref_ua = 1e6*iref
  echo "iref_ua = $&iref_ua"
end
.endc
.end
