* phachop loop stability, choppers held, range set by hg
.include netlist/channel.spice
.include benches/lib/electrodes.inc
.include benches/lib/dcloop_core.inc
.include benches/lib/servo_dc.inc
.include benches/lib/held.inc
.include benches/lib/held_start.inc

* STIMULUS
vsig vsig 0 0
vcmsig vcmsig 0 0
vhgq hg_q 0 {hg*vdd}
vhgqn hg_qn 0 {(1-hg)*vdd}

xdut vdd vss inp inn outp outn fbsp fbsn svp svn vcmfb_o vcmfb_i
+ c1 c1_n c2 c2_n d1 d2 hg_q hg_qn rst channel_core

* LOOP PROBES
* Each loop is broken where a high impedance (a capacitor or a gate) follows
* a low one, so a series voltage injection reads its loop gain directly.
vfbp fbsp outp dc 0 ac 0
vfbn fbsn outn dc 0 ac 0
vsvp svp outp dc 0 ac 0
vsvn svn outn dc 0 ac 0
vcmfb vcmfb_i vcmfb_o dc 0 ac 0


.control
* DIFFERENTIAL LOOP
alter vfbp acmag = 0.5
alter vfbn acmag = -0.5
ac dec 20 1 100meg
let loop = -(v(outp) - v(outn))/(v(fbsp) - v(fbsn))
let ldb = db(loop)
let lph = 180*cph(loop)/pi
meas ac f0 when ldb=0 fall=last
meas ac p0 find lph at=$&f0
let loop_pm_deg = 180 + p0
echo "loop_ugf_hz = $&f0"
echo "loop_pm_deg = $&loop_pm_deg"

* COMMON-MODE LOOP
alter vfbp acmag = 0
alter vfbn acmag = 0
alter vcmfb acmag = 1
ac dec 20 1 100meg
let cmloop = -v(vcmfb_o)/v(vcmfb_i)
let cdb = db(cmloop)
let cph = 180*cph(cmloop)/pi
meas ac f1 when cdb=0 fall=last
meas ac p1 find cph at=$&f1
let cmfb_pm_deg = 180 + p1
echo "cmfb_ugf_hz = $&f1"
echo "cmfb_pm_deg = $&cmfb_pm_deg"

* SERVO LOOP
alter vcmfb acmag = 0
alter vsvp acmag = 0.5
alter vsvn acmag = -0.5
ac dec 20 1m 1k
let sloop = -(v(outp) - v(outn))/(v(svp) - v(svn))
let sdb = db(sloop)
let sph = 180*cph(sloop)/pi
meas ac f2 when sdb=0 fall=last
meas ac p2 find sph at=$&f2
let servo_pm_deg = 180 + p2
echo "servo_ugf_hz = $&f2"
echo "servo_pm_deg = $&servo_pm_deg"
.endc
.end
