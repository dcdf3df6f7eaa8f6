* phachop channel function: a 100 Hz high-gamma tone from reset release
.include netlist/channel.spice
.include benches/lib/electrodes.inc
.include benches/lib/clock.inc

* STIMULUS
* 20 uV amplitude at 100 Hz in the high-gain range, switched on by the deck
* (tone). The range pin is driven like the clocks.
.param tone = 0
vsig vsig 0 sin(0 {tone*20u} 100)
vcmsig vcmsig 0 0
vhg hg_drv 0 {vdd}
rhg hg_drv hg 2k

xdut vdd vss inp inn outp outn ph1 ph2 hg rst_n channel

.control
* No aid holds a node. rst_n is low at t = 0, so the OTA's reset switches
* hold its inputs at vcm_in and the servo integrator is shorted, which gives
* every node a DC path. A 2 ms pseudo-transient settles the nanoampere
* reference nodes wherever the true operating point fails. Its ramp time
* ramps nothing in ngspice but starts it from zero, not from the failed
* stepping's last iterate (Channel bench: no operating point at slow_cold).
optran 1 1 1 100n 2m 2m
save v(outp) v(outn) v(sp) v(sn)

* RUNS WITHOUT AND WITH THE TONE
* Both start from the same point and release reset at the same edge, so the
* difference holds the tone's response alone. sine_fit reads it bare over
* 1 ms after 0.5 ms; the logic as transistors costs five times the analog
* channel per chopper period.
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
