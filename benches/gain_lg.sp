* phachop low-gain midband gain at 1 kHz, chopper running
.include netlist/channel.spice
.include benches/lib/electrodes.inc
.include benches/lib/oploop_core.inc
.include benches/lib/phases.inc

* STIMULUS
* 10 mVpp differential at 1 kHz; sine_fit reads one period after 0.5 ms of settling.
vsig vsig 0 sin(0 5m 1k)
vcmsig vcmsig 0 0
vhgq hg_q_drv 0 0
vhgqn hg_qn_drv 0 {vdd}

.param hpset = 0

xdut vdd vss inp inn outp outn outp outn outp outn vcmfb vcmfb
+ c1 c1_n c2 c2_n d1 d2 hg_q hg_qn rst channel_core

.control
* A 2 ms pseudo-transient settles the nanoampere reference nodes wherever
* the true operating point fails.
optran 1 1 1 1u 2m 0
save v(outp) v(outn) v(sp) v(sn)
tran 0.5u 1.5m 0 0.5u

let vo = v(outp) - v(outn)
let vi = v(sp) - v(sn)
set wr_singlescale
set wr_vecnames
wrdata wave.txt vo vi
.endc
.end
