* phachop bias restart after a brown-out, 200 us after the supply is back
.include netlist/channel.spice

* SUPPLY
* Brown-out: the supply comes up, falls to 0.2 V, where the core stops, and
* comes back over 100 us, too slowly for any capacitive kick to restart the
* core. The run starts from 0 V because the whole channel has no operating
* point at full supply without the other benches' aids.
vdd vdd 0 pwl(0 0 1u {vdd} 50u {vdd} 51u 0.2 100u 0.2 200u {vdd})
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

.control
* CORE CURRENT
save @n.xdut.xcore.xbias.xmn2.nsg13_hv_nmos[ids]
tran 1n 400u 0 1u
meas tran iref_dip find @n.xdut.xcore.xbias.xmn2.nsg13_hv_nmos[ids] at=100u
meas tran iref_held find @n.xdut.xcore.xbias.xmn2.nsg13_hv_nmos[ids] at=400u
let iref_dip_ua = 1e6*iref_dip
let iref_held_ua = 1e6*iref_held
echo "iref_dip_ua = $&iref_dip_ua"
echo "iref_held_ua = $&iref_held_ua"
.endc
.end
