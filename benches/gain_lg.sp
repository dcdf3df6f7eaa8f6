* phachop low-gain midband gain at 1 kHz, chopper running
.include netlist/channel.spice
.include benches/lib/electrodes.inc
.include benches/lib/oploop_core.inc
.include benches/lib/phases.inc

* STIMULUS
* 10 mVpp differential at 1 kHz; the window is two periods after 1 ms of settling.
vsig vsig 0 sin(0 5m 1k)
vcmsig vcmsig 0 0
vhgq hg_q 0 0
vhgqn hg_qn 0 {vdd}

.param hpset = 0

xdut vdd vss inp inn outp outn outp outn outp outn vcmfb vcmfb
+ c1 c1_n c2 c2_n d1 d2 hg_q hg_qn rst channel_core

.control
* A 2 ms pseudo-transient settles the nanoampere reference nodes wherever
* the true operating point fails.
optran 1 1 1 1u 2m 0
save v(outp) v(outn) v(sp) v(sn)
tran 0.25u 3.05m 0 0.25u

* FUNDAMENTAL OVER TWO PERIODS
let f0 = 1k
let t1 = 1.05m
let t2 = 3.05m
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
