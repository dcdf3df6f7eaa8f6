* phachop high-gain midband gain at 200 Hz, chopper running
.include netlist/channel.spice
.include benches/lib/electrodes.inc
.include benches/lib/oploop_core.inc
.include benches/lib/phases.inc

* STIMULUS
* 1 mVpp differential at 200 Hz, switched on by the deck (tone).
.param tone = 0
vsig vsig 0 sin(0 {tone*0.5m} 200)
vcmsig vcmsig 0 0
vhgq hg_q_drv 0 {vdd}
vhgqn hg_qn_drv 0 0

.param hpset = 0

xdut vdd vss inp inn outp outn outp outn outp outn vcmfb vcmfb
+ c1 c1_n c2 c2_n d1 d2 hg_q hg_qn rst channel_core

.control
* A 2 ms pseudo-transient settles the nanoampere reference nodes wherever
* the true operating point fails.
optran 1 1 1 1u 2m 0
save v(outp) v(outn) v(sp) v(sn)

* RUNS WITHOUT AND WITH THE TONE
* Both start from the same point, so the difference holds the tone's
* response alone and not the start's settling. sine_fit reads it bare over
* 1 ms after 0.5 ms.
tran 0.5u 1.5m 0 0.5u
let vo = v(outp) - v(outn)
let vi = v(sp) - v(sn)
linearize vo vi
set quiet_plot = "$curplot"

alterparam tone = 1
reset
tran 0.5u 1.5m 0 0.5u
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
