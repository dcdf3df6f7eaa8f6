* phachop CMRR at 200 Hz in the high-gain range, one mismatch sample
.include netlist/channel.spice
.include benches/lib/electrodes.inc
.include benches/lib/oploop_core.inc
.include benches/lib/phases.inc

* STIMULUS
* 1 mVpp differential until 6 ms, ending on a zero crossing, window 1 to 6 ms.
* 100 mVpp common mode from 6 ms, window 6.5 to 11.5 ms, after three time
* constants of the differential tone's tail.
bsig vsig 0 v = time < 6m ? 0.5m*sin(2*pi*200*(time - 1m)) : 0
bcm vcmsig 0 v = time < 6m ? 0 : 50m*sin(2*pi*200*(time - 6m))
vhgq hg_q 0 {vdd}
vhgqn hg_qn 0 0

.param hpset = 0

xdut vdd vss inp inn outp outn outp outn outp outn vcmfb vcmfb
+ c1 c1_n c2 c2_n d1 d2 hg_q hg_qn rst channel_core

.control
* A 2 ms pseudo-transient settles the nanoampere reference nodes wherever
* the true operating point fails.
optran 1 1 1 1u 2m 0
save v(outp) v(outn) v(sp) v(sn) v(inp) v(inn)
tran 0.25u 11.5m 0 0.25u

let f0 = 200
let vo = v(outp) - v(outn)
let vd = v(sp) - v(sn)
let vc = (v(inp) + v(inn))/2
let wt = 2*pi*f0*time
let vos = vo*sin(wt)
let voc = vo*cos(wt)
let vds = vd*sin(wt)
let vdc = vd*cos(wt)
let vcs = vc*sin(wt)
let vcc = vc*cos(wt)

* DIFFERENTIAL WINDOW
meas tran os1 integ vos from=1m to=6m
meas tran oc1 integ voc from=1m to=6m
meas tran ds1 integ vds from=1m to=6m
meas tran dc1 integ vdc from=1m to=6m
let adm = sqrt((os1^2 + oc1^2)/(ds1^2 + dc1^2))

* COMMON-MODE WINDOW
meas tran os2 integ vos from=6.5m to=11.5m
meas tran oc2 integ voc from=6.5m to=11.5m
meas tran cs2 integ vcs from=6.5m to=11.5m
meas tran cc2 integ vcc from=6.5m to=11.5m
let acm = sqrt((os2^2 + oc2^2)/(cs2^2 + cc2^2))

let gain_db = 20*log10(adm)
let cmrr_db = 20*log10(adm/acm)
echo "gain_db = $&gain_db"
echo "cmrr_db = $&cmrr_db"
.endc
.end
