chopper on-resistance of every switch path over its signal range
* One copy holds phase c1 (ap-bp, an-bn), the other phase c2 (ap-bn, an-bp).
* Each b node sits 1 mV above the swept a node, so Ron = 1 mV / i(b source).

vdd vdd 0 {vdd}
vsig sig 0 0.5

* PHASE C1
vap1 sig ap1 0
van1 sig an1 0
vbp1 bp1 sig 1m
vbn1 bn1 sig 1m
xph1 vdd 0 vdd 0 0 vdd ap1 an1 bp1 bn1 chopper

* PHASE C2
vap2 sig ap2 0
van2 sig an2 0
vbp2 bp2 sig 1m
vbn2 bn2 sig 1m
xph2 vdd 0 0 vdd vdd 0 ap2 an2 bp2 bn2 chopper

.control
set num_threads=1
dc vsig 0.25 0.85 0.005

let ron_ap_bp = 1e-3 / abs(i(vbp1)) / 1e3
let ron_an_bn = 1e-3 / abs(i(vbn1)) / 1e3
let ron_ap_bn = 1e-3 / abs(i(vbn2)) / 1e3
let ron_an_bp = 1e-3 / abs(i(vbp2)) / 1e3

* WORST OVER EACH WINDOW
let ok = 1
let in_worst = -1
let fb_worst = -1
foreach path ron_ap_bp ron_an_bn ron_ap_bn ron_an_bp
  let win = -1
  let wfb = -1
  meas dc win max $path from=0.40 to=0.70
  meas dc wfb max $path from=0.25 to=0.85
  if win <= 0 | wfb <= 0
    echo measure failed on $path
    let ok = 0
  else
    echo {$path}_in_kohm = $&win
    echo {$path}_fb_kohm = $&wfb
  end
  if win > in_worst
    let in_worst = win
  end
  if wfb > fb_worst
    let fb_worst = wfb
  end
end

* A failed measure leaves the two figures unprinted, so the row fails.
if ok > 0
  echo ron_in_kohm = $&in_worst
  echo ron_fb_kohm = $&fb_worst
end
.endc

.end
