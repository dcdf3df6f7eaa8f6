* phachop range sequence: high, low, high gain in one run, 200 Hz tone
.include netlist/channel.spice
.include benches/lib/electrodes.inc
.include benches/lib/oploop_channel.inc
.include benches/lib/clock.inc

* STIMULUS
* 1 mVpp at 200 Hz throughout. hg falls at 6 ms and rises at 12 ms; each
* window is one period after 1 ms of settling in its range.
vsig vsig 0 sin(0 0.5m 200)
vcmsig vcmsig 0 0
vhg hg 0 pwl(0 {vdd} 6m {vdd} 6.005m 0 12m 0 12.005m {vdd})

xdut vdd vss inp inn outp outn ph1 ph2 hg rst_n channel

.control
* A 2 ms pseudo-transient settles the nanoampere reference nodes wherever
* the true operating point fails.
optran 1 1 1 100n 2m 0
save v(outp) v(outn) v(sp) v(sn)
tran 0.25u 18m 0 0.25u

let f0 = 200
let vo = v(outp) - v(outn)
let vi = v(sp) - v(sn)
let wt = 2*pi*f0*time
let vos = vo*sin(wt)
let voc = vo*cos(wt)
let vis = vi*sin(wt)
let vic = vi*cos(wt)

* HIGH GAIN
meas tran os1 integ vos from=1m to=6m
meas tran oc1 integ voc from=1m to=6m
meas tran is1 integ vis from=1m to=6m
meas tran ic1 integ vic from=1m to=6m
let gain1_db = 10*log10((os1^2 + oc1^2)/(is1^2 + ic1^2))

* LOW GAIN
meas tran os2 integ vos from=7m to=12m
meas tran oc2 integ voc from=7m to=12m
meas tran is2 integ vis from=7m to=12m
meas tran ic2 integ vic from=7m to=12m
let gain2_db = 10*log10((os2^2 + oc2^2)/(is2^2 + ic2^2))

* HIGH GAIN AGAIN
meas tran os3 integ vos from=13m to=18m
meas tran oc3 integ voc from=13m to=18m
meas tran is3 integ vis from=13m to=18m
meas tran ic3 integ vic from=13m to=18m
let gain3_db = 10*log10((os3^2 + oc3^2)/(is3^2 + ic3^2))

let worst_err_db = max(abs(gain1_db - 40), max(abs(gain2_db - 26), abs(gain3_db - 40)))
echo "gain1_db = $&gain1_db"
echo "gain2_db = $&gain2_db"
echo "gain3_db = $&gain3_db"
echo "worst_err_db = $&worst_err_db"
.endc
.end
