* phachop range sequence: high, low, high gain in one run, 200 Hz tone
.include netlist/channel.spice
.include benches/lib/electrodes.inc
.include benches/lib/oploop_core.inc
.include benches/lib/phases.inc

* STIMULUS
* 1 mVpp at 200 Hz, switched on by the deck (tone). The logic's outputs
* come from bench sources, which cost a fifth of its transistors; the row
* function runs the channel with its logic. The range changes on the c1
* rises at 1.4 and 2.7 ms, where the logic's range flop moves hg_q and hg_qn.
.param tone = 0
vsig vsig 0 sin(0 {tone*0.5m} 200)
vcmsig vcmsig 0 0
vhgq hg_q_drv 0 pwl(0 {vdd} 1.40005m {vdd} 1.400055m 0 2.70005m 0 2.700055m {vdd})
vhgqn hg_qn_drv 0 pwl(0 0 1.40005m 0 1.400055m {vdd} 2.70005m {vdd} 2.700055m 0)

.param hpset = 0

xdut vdd vss inp inn outp outn outp outn outp outn vcmfb vcmfb
+ c1 c1_n c2 c2_n d1 d2 hg_q hg_qn rst channel_core

.control
* A 2 ms pseudo-transient settles the nanoampere reference nodes wherever
* the true operating point fails.
optran 1 1 1 1u 2m 0
save v(outp) v(outn) v(sp) v(sn)

* RUNS WITHOUT AND WITH THE TONE
* Both start from the same point and switch the range at the same edges, so
* the difference holds the tone's response alone, and the range steps'
* settling cancels. sine_fit reads it bare over 1 ms in each range, from
* 0.3 ms after each change.
tran 0.5u 4.1m 0 0.5u
let vo = v(outp) - v(outn)
let vi = v(sp) - v(sn)
linearize vo vi
set quiet_plot = "$curplot"

alterparam tone = 1
reset
tran 0.5u 4.1m 0 0.5u
let vo = v(outp) - v(outn)
let vi = v(sp) - v(sn)
linearize vo vi
let dvo = vo - {$quiet_plot}.vo
let dvi = vi - {$quiet_plot}.vi
set wr_singlescale
set wr_vecnames
wrdata wave.txt dvo dvi
.endc
.end
