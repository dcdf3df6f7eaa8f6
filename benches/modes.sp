* phachop range sequence: high, low, high gain in one run, 200 Hz tone
.include netlist/channel.spice
.include benches/lib/electrodes.inc
.include benches/lib/oploop_channel.inc
.include benches/lib/clock.inc

* STIMULUS
* 1 mVpp at 200 Hz throughout. hg falls at 2.49 ms and rises at 4.49 ms,
* mid-phase, so the range changes on the ph1 edges at 2.525 and 4.525 ms;
* sine_fit reads 1.5 ms in each range, after 0.5 ms of settling in low gain
* and 0.8 ms after the return to high gain.
vsig vsig 0 sin(0 0.5m 200)
vcmsig vcmsig 0 0
vhg hg 0 pwl(0 {vdd} 2.49m {vdd} 2.495m 0 4.49m 0 4.495m {vdd})

xdut vdd vss inp inn outp outn ph1 ph2 hg rst_n channel

.control
* A 2 ms pseudo-transient settles the nanoampere reference nodes wherever
* the true operating point fails.
optran 1 1 1 100n 2m 0
save v(outp) v(outn) v(sp) v(sn)
tran 0.25u 6.8m 0 0.25u

let vo = v(outp) - v(outn)
let vi = v(sp) - v(sn)
set wr_singlescale
set wr_vecnames
wrdata wave.txt vo vi
.endc
.end
