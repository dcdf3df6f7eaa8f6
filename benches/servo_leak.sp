* servo integrating-node leakage with 0.3 V of integrator state

* SUPPLIES AND BIAS
vdd vdd 0 {vdd}
vcm vcm 0 {0.527*vdd}
vmid vmid 0 {vdd/2}
vrst rst 0 0
iservo ib 0 0.1u

* DEVICE
xservo vdd 0 rst vcm vcm hpp hpn vcm vmid ib servo

* INTEGRATOR STATE
* The outputs sit 0.375 V above and below vmid, the full servo range, and each integrating node
* is held at the reference follower's level through a 0 V source. The source current is the net
* current of every device on that node, because C_int carries none at DC.
vhp hpp 0 {vdd/2+0.375}
vhn hpn 0 {vdd/2-0.375}
vleakp xservo.sump xservo.l1r 0
vleakn xservo.sumn xservo.l1r 0

* A 1 pS gmin would hide a 0.1 pA figure.
.option gmin=1e-15

.control
set num_threads=1
op

* A failed operating point falls back to a transient one, so check that the amplifier is biased
* and that the input followers agree before reporting.
let biased = v(xservo.tail) gt 0.1
let matched = abs(v(xservo.l1p) - v(xservo.l1r)) lt 0.01
if biased & matched
  let leakp = i(vleakp) * 1e15
  let leakn = i(vleakn) * 1e15
  let worst = abs(leakp)
  if abs(leakn) gt abs(leakp)
    let worst = abs(leakn)
  end
  echo "leak_p_fa = $&leakp"
  echo "leak_n_fa = $&leakn"
  echo "leak_fa = $&worst"
else
  echo "servo_leak: operating point not reached"
end
.endc
.end
