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
vhgq hg_q_drv 0 {hg*vdd}
vhgqn hg_qn_drv 0 {(1-hg)*vdd}

xdut vdd vss inp inn outp outn fbsp fbsn svp svn vcmfb_o vcmfb_i
+ c1 c1_n c2 c2_n d1 d2 hg_q hg_qn rst channel_core

* LOOP PROBES
* Each loop is read by double injection at its break (Middlebrook): a series
* voltage source gives Tv, a current source into the driving side in a second
* sweep gives Ti, and T = (Tv*Ti - 1)/(Tv + Ti + 2). A voltage source alone is
* exact only where the driving impedance Zs is far below the load's Zl, which
* the CMFB break (a 1 MOhm diode output into 5 to 6 pF of sink gates) is not.
* Tv's own margin and Zs/Zl = (Tv - T)/(1 + T) at the crossover are printed
* beside each margin.
vfbp fbsp outp dc 0 ac 0
vfbn fbsn outn dc 0 ac 0
vsvp svp outp dc 0 ac 0
vsvn svn outn dc 0 ac 0
vcmfb vcmfb_i vcmfb_o dc 0 ac 0
ioutp 0 outp dc 0 ac 0
ioutn 0 outn dc 0 ac 0
icmfb 0 vcmfb_o dc 0 ac 0

.control
* DIFFERENTIAL LOOP
alter vfbp acmag = 0.5
alter vfbn acmag = -0.5
ac dec 20 1 100meg
set dv = $curplot
let tv = -(v(outp) - v(outn))/(v(fbsp) - v(fbsn))
alter vfbp acmag = 0
alter vfbn acmag = 0
alter ioutp acmag = 0.5
alter ioutn acmag = -0.5
ac dec 20 1 100meg
let ix = -(i(vfbp) - i(vfbn))
let ti = (1 - ix)/ix
let tv = {$dv}.tv
let t = (tv*ti - 1)/(tv + ti + 2)
let tdb = db(t)
let tph = 180*cph(t)/pi
let tvdb = db(tv)
let tvph = 180*cph(tv)/pi
let zr = mag((tv - t)/(1 + t))
let f0 = -1
let p0 = 1e9
let r0 = -1
let fv0 = -1
let pv0 = 1e9
meas ac f0 when tdb=0 fall=last
meas ac p0 find tph at=$&f0
meas ac r0 find zr at=$&f0
meas ac fv0 when tvdb=0 fall=last
meas ac pv0 find tvph at=$&fv0
if f0 <= 0 | p0 >= 1e8 | r0 < 0
  echo differential loop measure failed
else
  let loop_pm_deg = 180 + p0
  echo "loop_ugf_hz = $&f0"
  echo "loop_pm_deg = $&loop_pm_deg"
  echo "loop_zratio = $&r0"
end
if fv0 > 0 & pv0 < 1e8
  let loop_pm_tv_deg = 180 + pv0
  echo "loop_pm_tv_deg = $&loop_pm_tv_deg"
end
alter ioutp acmag = 0
alter ioutn acmag = 0

* COMMON-MODE LOOP
alter vcmfb acmag = 1
ac dec 20 1 100meg
set cv = $curplot
let tv = -v(vcmfb_o)/v(vcmfb_i)
alter vcmfb acmag = 0
alter icmfb acmag = 1
ac dec 20 1 100meg
let ix = -i(vcmfb)
let ti = (1 - ix)/ix
let tv = {$cv}.tv
let t = (tv*ti - 1)/(tv + ti + 2)
let tdb = db(t)
let tph = 180*cph(t)/pi
let tvdb = db(tv)
let tvph = 180*cph(tv)/pi
let zr = mag((tv - t)/(1 + t))
let f1 = -1
let p1 = 1e9
let r1 = -1
let fv1 = -1
let pv1 = 1e9
meas ac f1 when tdb=0 fall=last
meas ac p1 find tph at=$&f1
meas ac r1 find zr at=$&f1
meas ac fv1 when tvdb=0 fall=last
meas ac pv1 find tvph at=$&fv1
if f1 <= 0 | p1 >= 1e8 | r1 < 0
  echo common-mode loop measure failed
else
  let cmfb_pm_deg = 180 + p1
  echo "cmfb_ugf_hz = $&f1"
  echo "cmfb_pm_deg = $&cmfb_pm_deg"
  echo "cmfb_zratio = $&r1"
end
if fv1 > 0 & pv1 < 1e8
  let cmfb_pm_tv_deg = 180 + pv1
  echo "cmfb_pm_tv_deg = $&cmfb_pm_tv_deg"
end
alter icmfb acmag = 0

* SERVO LOOP
alter vsvp acmag = 0.5
alter vsvn acmag = -0.5
ac dec 20 1m 1k
set sv = $curplot
let tv = -(v(outp) - v(outn))/(v(svp) - v(svn))
alter vsvp acmag = 0
alter vsvn acmag = 0
alter ioutp acmag = 0.5
alter ioutn acmag = -0.5
ac dec 20 1m 1k
let ix = -(i(vsvp) - i(vsvn))
let ti = (1 - ix)/ix
let tv = {$sv}.tv
let t = (tv*ti - 1)/(tv + ti + 2)
let tdb = db(t)
let tph = 180*cph(t)/pi
let tvdb = db(tv)
let tvph = 180*cph(tv)/pi
let zr = mag((tv - t)/(1 + t))
let f2 = -1
let p2 = 1e9
let r2 = -1
let fv2 = -1
let pv2 = 1e9
meas ac f2 when tdb=0 fall=last
meas ac p2 find tph at=$&f2
meas ac r2 find zr at=$&f2
meas ac fv2 when tvdb=0 fall=last
meas ac pv2 find tvph at=$&fv2
if f2 <= 0 | p2 >= 1e8 | r2 < 0
  echo servo loop measure failed
else
  let servo_pm_deg = 180 + p2
  echo "servo_ugf_hz = $&f2"
  echo "servo_pm_deg = $&servo_pm_deg"
  echo "servo_zratio = $&r2"
end
if fv2 > 0 & pv2 < 1e8
  let servo_pm_tv_deg = 180 + pv2
  echo "servo_pm_tv_deg = $&servo_pm_tv_deg"
end

.endc
.end
