* phachop supply power, mean over a transient, range set by hg
.include netlist/channel.spice
.include benches/lib/electrodes.inc
.include benches/lib/oploop_channel.inc
.include benches/lib/clock.inc

* STIMULUS
vsig vsig 0 0
vcmsig vcmsig 0 0
vhg hg_drv 0 {hg*vdd}
rhg hg_drv hg 2k

xdut vdd vss inp inn outp outn ph1 ph2 hg rst_n channel

.control
* A 2 ms pseudo-transient settles the nanoampere reference nodes wherever
* the true operating point fails. Its ramp time ramps nothing in ngspice but
* starts it from zero, not from the failed stepping's last iterate, and the
* 100 ns step keeps its first step at 1 ns (Channel bench: no operating
* point at slow_cold).
optran 1 1 1 100n 2m 2m
save i(vdd) v(vdd)
tran 0.5u 0.8m 0 0.5u

* MEAN OVER 10 CHOPPER PERIODS
let psup = -v(vdd)*i(vdd)
meas tran pavg avg psup from=0.55m to=0.8m
let power_uw = 1e6*pavg
echo "power_uw = $&power_uw"
.endc
.end
