* phachop range sequence: high, low, high gain in one run, 200 Hz tone
.include netlist/channel.spice
.include benches/lib/electrodes.inc
.include benches/lib/oploop_core.inc
.include benches/lib/phases.inc

* STIMULUS
* 1 mVpp at 200 Hz throughout. The logic's outputs come from bench sources,
* which cost a fifth of its transistors; the row function runs the channel
* with its logic. The range changes on the c1 rises at 2.525 and 4.525 ms,
* where the logic's range flop moves hg_q and hg_qn. sine_fit
* reads 1.5 ms in each range, after 0.5 ms of settling in low gain and
* 0.8 ms after the return to high gain.
vsig vsig 0 sin(0 0.5m 200)
vcmsig vcmsig 0 0
vhgq hg_q 0 pwl(0 {vdd} 2.52505m {vdd} 2.525055m 0 4.52505m 0 4.525055m {vdd})
vhgqn hg_qn 0 pwl(0 0 2.52505m 0 2.525055m {vdd} 4.52505m {vdd} 4.525055m 0)

.param hpset = 0

xdut vdd vss inp inn outp outn outp outn outp outn vcmfb vcmfb
+ c1 c1_n c2 c2_n d1 d2 hg_q hg_qn rst channel_core

.control
* A 2 ms pseudo-transient settles the nanoampere reference nodes wherever
* the true operating point fails.
optran 1 1 1 1u 2m 0
save v(outp) v(outn) v(sp) v(sn)
tran 0.5u 6.8m 0 0.5u

let vo = v(outp) - v(outn)
let vi = v(sp) - v(sn)
set wr_singlescale
set wr_vecnames
wrdata wave.txt vo vi
.endc
.end
