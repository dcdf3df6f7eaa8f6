* phachop common-mode input impedance, choppers held
.include netlist/channel.spice
.include benches/lib/electrodes.inc
.include benches/lib/dcloop_core.inc
.include benches/lib/servo_dc.inc
.include benches/lib/held.inc
.include benches/lib/held_start.inc

* STIMULUS
* The chopper exchanges the inputs and leaves their common mode alone, so
* the held small-signal analysis gives the common-mode impedance.
vsig vsig 0 0
vcmsig vcmsig 0 dc 0 ac 1
vhgq hg_q_drv 0 {vdd}
vhgqn hg_qn_drv 0 0

xdut vdd vss inp inn outp outn outp outn outp outn vcmfb vcmfb
+ c1 c1_n c2 c2_n d1 d2 hg_q hg_qn rst channel_core

.control
ac lin 226 25 250
let icm = (v(sp) - v(spr))/10k + (v(sn) - v(snr))/10k
let zcm = mag(v(inp)/icm)
meas ac zcm50 find zcm at=50
meas ac zcm200 find zcm at=200
let zcm50_gohm = zcm50/1e9
let zcm200_gohm = zcm200/1e9
echo "zin_cm_50_gohm = $&zcm50_gohm"
echo "zin_cm_200_gohm = $&zcm200_gohm"
.endc
.end
