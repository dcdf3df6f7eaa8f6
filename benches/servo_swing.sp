* phachop servo output-stage swing, an unloaded servo on a bias block of its own

vdd vdd 0 {vdd}
vss vss 0 0

* SWING COPY
* A bench loop drives the servo's integrating nodes apart around its
* reference follower's level so that its differential output follows
* vswing. Each output's limits are where its incremental gain from xa - xb
* has fallen to half of the centre's.
xswbias vdd vss swib_ota swib_cmfb swib swvcm_in swvcm_out swvmid bias
xswing vdd vss swrst swvcm_out swvcm_out swhpp swhpn swvcm_out swvmid swib servo
vswrst swrst 0 0
vswing swtarget 0 0
bswdrive swdrive 0 v = 0.05*tanh(0.5*(v(xswing.cresp) - v(xswing.cresn) - v(swtarget)))
bswp xswing.sump 0 v = v(xswing.l1r) + v(swdrive)
bswn xswing.sumn 0 v = v(xswing.l1r) - v(swdrive)

.control
option itl2=500
dc vswing -1.2 1.2 0.01
let xd = v(xswing.xa) - v(xswing.xb)
let gain_p = deriv(v(xswing.cresp))/deriv(xd)
let gain_n = -deriv(v(xswing.cresn))/deriv(xd)
let centre_p = 1e30
let centre_n = 1e30
meas dc centre_p find gain_p at=0
meas dc centre_n find gain_n at=0
let swing_ok = (centre_p gt 0) & (centre_p lt 1e29) & (centre_n gt 0) & (centre_n lt 1e29)
let rel_p = gain_p/centre_p
let rel_n = gain_n/centre_n
let at_hp = 1e30
let at_lp = 1e30
let at_hn = 1e30
let at_ln = 1e30
meas dc at_hp when rel_p=0.5 fall=1 from=0
meas dc at_lp when rel_p=0.5 rise=last to=0
meas dc at_hn when rel_n=0.5 rise=last to=0
meas dc at_ln when rel_n=0.5 fall=1 from=0
let swing_ok = swing_ok & (at_hp lt 1e29) & (at_lp lt 1e29) & (at_hn lt 1e29) & (at_ln lt 1e29)
let top_p = 1e30
let bottom_p = 1e30
let top_n = 1e30
let bottom_n = 1e30
if swing_ok
  meas dc top_p find v(xswing.cresp) at=$&at_hp
  meas dc bottom_p find v(xswing.cresp) at=$&at_lp
  meas dc top_n find v(xswing.cresn) at=$&at_hn
  meas dc bottom_n find v(xswing.cresn) at=$&at_ln
end
let swing_ok = swing_ok & (top_p lt 1e29) & (bottom_p lt 1e29)
let swing_ok = swing_ok & (top_n lt 1e29) & (bottom_n lt 1e29)

* FIGURES
* A measure that failed leaves its figure out.
let swing_hi = min(top_p, top_n)
let swing_lo = max(bottom_p, bottom_n)
if swing_ok
  echo "stage_gain = $&centre_p"
  echo "swing_hi_v = $&swing_hi"
  echo "swing_lo_v = $&swing_lo"
else
  echo "servo_swing: no output-stage swing from the sweep"
end
.endc
.end
