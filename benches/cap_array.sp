cap_array high-gain ratio and virtual-ground strays
* Each copy drives one port at 1 kHz with every other port at AC ground, and
* vip and vin are held through 0 V sources that read their current. hg is high
* except in the low-gain copy, so Cfb_lg sits on vcm_out, out of the feedback.

vdd vdd 0 {vdd}
vmid mid 0 {vdd/2}

* FROM XP
vxp drive_xp mid ac 1
vsip1 vip1 mid 0
vsin1 vin1 mid 0
xfromx vdd 0 vdd 0 mid drive_xp mid mid mid mid mid vip1 vin1 cap_array

* FROM FBP
vfbp drive_fb mid ac 1
vsip2 vip2 mid 0
vsin2 vin2 mid 0
xfromfb vdd 0 vdd 0 mid mid mid drive_fb mid mid mid vip2 vin2 cap_array

* FROM FBP IN LOW GAIN
vfbl drive_fbl mid ac 1
vsip4 vip4 mid 0
vsin4 vin4 mid 0
xfromfbl vdd 0 0 vdd mid mid mid drive_fbl mid mid mid vip4 vin4 cap_array

* FROM GROUND
vgnd drive_gnd 0 ac 1
vsip3 vip3 mid 0
vsin3 vin3 mid 0
xfromgnd vdd drive_gnd vdd 0 mid mid mid mid mid mid mid vip3 vin3 cap_array

.control
set num_threads=1
ac lin 1 1k 1k

let w = 2 * pi * 1e3
let cin_pf = mag(vsip1#branch) / w * 1e12
let cx_ff = mag(vsin1#branch) / w * 1e15
let cfb_ff = mag(vsip2#branch) / w * 1e15
let cfbx_ff = mag(vsin2#branch) / w * 1e15
let cfblg_ff = mag(vsip4#branch) / w * 1e15
let vip_gnd_ff = mag(vsip3#branch) / w * 1e15
let vin_gnd_ff = mag(vsin3#branch) / w * 1e15

* A zero current means an open unit or a failed run: leave the row unprinted.
if cin_pf > 0 & cfb_ff > 0
  let ratio = cin_pf * 1e3 / cfb_ff
  let ratio_err_pct = (ratio / 100 - 1) * 100
  echo cin_pf = $&cin_pf
  echo cfb_ff = $&cfb_ff
  echo ratio = $&ratio
  echo ratio_err_pct = $&ratio_err_pct
  if cfblg_ff > 0
    let lg_ratio_err_pct = (cin_pf * 1e3 / cfblg_ff / 20 - 1) * 100
    echo cfblg_ff = $&cfblg_ff
    echo lg_ratio_err_pct = $&lg_ratio_err_pct
  end
  echo cross_xp_vin_ff = $&cx_ff
  echo cross_fbp_vin_ff = $&cfbx_ff
  echo vip_gnd_ff = $&vip_gnd_ff
  echo vin_gnd_ff = $&vin_gnd_ff
else
  echo no current into vip
end
.endc

.end
