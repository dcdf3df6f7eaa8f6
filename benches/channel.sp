* phachop channel function: a 100 Hz high-gamma tone from reset release
.include netlist/channel.spice
.include benches/lib/electrodes.inc
.include benches/lib/oploop_channel.inc
.include benches/lib/clock.inc

* STIMULUS
* 20 uV amplitude at 100 Hz in the high-gain range; the window is one period after 1 ms.
vsig vsig 0 sin(0 20u 100)
vcmsig vcmsig 0 0
vhg hg 0 {vdd}

xdut vdd vss inp inn outp outn ph1 ph2 hg rst_n channel

.control
* A 2 ms pseudo-transient settles the nanoampere reference nodes wherever
* the true operating point fails.
optran 1 1 1 100n 2m 0
save v(outp) v(outn) v(sp) v(sn)
tran 0.25u 11.05m 0 0.25u

* FUNDAMENTAL OVER ONE PERIOD
let f0 = 100
let t1 = 1.05m
let t2 = 11.05m
let vo = v(outp) - v(outn)
let vi = v(sp) - v(sn)
let wt = 2*pi*f0*time
let vos = vo*sin(wt)
let voc = vo*cos(wt)
let vis = vi*sin(wt)
let vic = vi*cos(wt)
meas tran os integ vos from=$&t1 to=$&t2
meas tran oc integ voc from=$&t1 to=$&t2
meas tran is integ vis from=$&t1 to=$&t2
meas tran ic integ vic from=$&t1 to=$&t2
let gain_db = 10*log10((os^2 + oc^2)/(is^2 + ic^2))
echo "gain_db = $&gain_db"
.endc
.end
