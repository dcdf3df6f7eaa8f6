* phachop channel function: a 100 Hz high-gamma tone from reset release
.include netlist/channel.spice
.include benches/lib/electrodes.inc
.include benches/lib/oploop_channel.inc
.include benches/lib/clock.inc

* STIMULUS
* 20 uV amplitude at 100 Hz in the high-gain range; sine_fit reads 2.4 ms
* after 0.6 ms of settling, because the logic as transistors costs five times
* the analog channel per chopper period.
vsig vsig 0 sin(0 20u 100)
vcmsig vcmsig 0 0
vhg hg 0 {vdd}

xdut vdd vss inp inn outp outn ph1 ph2 hg rst_n channel

.control
* A 2 ms pseudo-transient settles the nanoampere reference nodes wherever
* the true operating point fails. Its ramp time ramps nothing in ngspice but
* starts it from zero, not from the failed stepping's last iterate, and the
* 100 ns step keeps its first step at 1 ns (Channel bench: no operating
* point at slow_cold).
optran 1 1 1 100n 2m 2m
save v(outp) v(outn) v(sp) v(sn)
tran 0.5u 3m 0 0.5u

let vo = v(outp) - v(outn)
let vi = v(sp) - v(sn)
set wr_singlescale
set wr_vecnames
wrdata wave.txt vo vi
.endc
.end
