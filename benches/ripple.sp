* phachop output chopper ripple in both ranges, no input
.include netlist/channel.spice
.include benches/lib/electrodes.inc
.include benches/lib/oploop_core.inc
.include benches/lib/phases.inc

vsig vsig 0 0
vcmsig vcmsig 0 0
vhgq hg_q_drv 0 {vdd}
vhgqn hg_qn_drv 0 0

.param hpset = 0
.csparam vdd_set = {vdd}

xdut vdd vss inp inn outp outn outp outn outp outn vcmfb vcmfb
+ c1 c1_n c2 c2_n d1 d2 hg_q hg_qn rst channel_core

.control
optran 1 1 1 1u 2m 0
save v(outp) v(outn)

* HIGH GAIN
* Peak to peak over the last four chopper periods of 1 ms.
tran 0.1u 1m 0 0.1u
let vo = v(outp) - v(outn)
meas tran pp_hg pp vo from=0.9m to=1m
meas tran mean_hg avg vo from=0.9m to=1m
let ripple_hg = 1000*pp_hg
let mean_hg_mv = 1000*mean_hg
echo "ripple_hg_mvpp = $&ripple_hg"
echo "mean_hg_mv = $&mean_hg_mv"

* LOW GAIN
alter vhgq dc = 0
alter vhgqn dc = vdd_set
tran 0.1u 1m 0 0.1u
let vo = v(outp) - v(outn)
meas tran pp_lg pp vo from=0.9m to=1m
meas tran mean_lg avg vo from=0.9m to=1m
let ripple_lg = 1000*pp_lg
let mean_lg_mv = 1000*mean_lg
echo "ripple_lg_mvpp = $&ripple_lg"
echo "mean_lg_mv = $&mean_lg_mv"
.endc
.end
