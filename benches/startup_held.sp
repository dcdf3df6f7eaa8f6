* phachop bias start-up from the held zero-current state, supply up
.include netlist/channel.spice

* SUPPLY
* The supply comes up over 1 us at t = 0 with the core already held, and
* stays up. The run starts from 0 V because the whole channel has no
* operating point at full supply without the other benches' aids.
vdd vdd 0 pwl(0 0 1u {vdd})
vss vss 0 0

* INPUTS
* Clocks held low and reset asserted; the electrodes sit at mid-supply.
vph1 ph1 0 0
vph2 ph2 0 0
vrst rst_n 0 0
vhg hg 0 0
vcm ecm 0 {vdd/2}
rsp ecm inp 10k
rsn ecm inn 10k
cloadp outp 0 2p
cloadn outn 0 2p

xdut vdd vss inp inn outp outn ph1 ph2 hg rst_n channel

* CORE HOLD
* Bench devices hold the beta multiplier's mirror nodes dead from t = 0:
* nb at vss and pb at vdd, which overpowers the start-up's injector (MSI)
* on pb. The start-up's sense node (sy) is left free, so it sees the dead
* core as it would without the bench. Both gates turn the hold off over
* 1 us at 100 us; their charge pushes nb down and pb up, away from a start.
.param t_release = 100u
vhold hold 0 pwl(0 0 1u {vdd} {t_release} {vdd} {t_release + 1u} 0)
vholdn hold_n 0 pwl(0 0 {t_release} 0 {t_release + 1u} {vdd})
xholdnb xdut.xcore.xbias.nb hold vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
xholdpb xdut.xcore.xbias.pb hold_n vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1

.csparam t_free = {t_release}
.csparam t_dead = {t_release - 0.5u}
.csparam t_read = {t_release + 200u}
.csparam vdd_up = {0.9*vdd}

.control
* CORE CURRENT
* Every branch of the core must be under 1 nA just before the release,
* otherwise the core was not dead and the run prints no figure. The supply
* is read at the same instant, so a measure that failed cannot pass as a
* dead core.
save v(vdd) v(xdut.xcore.xbias.nb) v(xdut.xcore.xbias.pb) v(xdut.xcore.xbias.sy)
save @n.xdut.xcore.xbias.xmn1.nsg13_hv_nmos[ids] @n.xdut.xcore.xbias.xmn2.nsg13_hv_nmos[ids]
save @n.xdut.xcore.xbias.xmp3.nsg13_lv_pmos[ids] @n.xdut.xcore.xbias.xmp4.nsg13_lv_pmos[ids]
tran 1n $&t_read 0 1u
let in1 = abs(@n.xdut.xcore.xbias.xmn1.nsg13_hv_nmos[ids])
let in2 = abs(@n.xdut.xcore.xbias.xmn2.nsg13_hv_nmos[ids])
let ip3 = abs(@n.xdut.xcore.xbias.xmp3.nsg13_lv_pmos[ids])
let ip4 = abs(@n.xdut.xcore.xbias.xmp4.nsg13_lv_pmos[ids])
let vdead = -1
let dead1 = -1
let dead2 = -1
let dead3 = -1
let dead4 = -1
let iref = -1
meas tran vdead find v(vdd) at=$&t_dead
meas tran dead1 find in1 at=$&t_dead
meas tran dead2 find in2 at=$&t_dead
meas tran dead3 find ip3 at=$&t_dead
meas tran dead4 find ip4 at=$&t_dead
meas tran iref find in2 at=$&t_read
if vdead < vdd_up | dead1 < 0 | dead2 < 0 | dead3 < 0 | dead4 < 0 | iref <= 0
  echo core current measure failed
else
  let idead = dead1
  if dead2 > idead
    let idead = dead2
  end
  if dead3 > idead
    let idead = dead3
  end
  if dead4 > idead
    let idead = dead4
  end
  let iref_dead_na = 1e9*idead
  echo "iref_dead_na = $&iref_dead_na"
  if idead >= 1e-9
    echo core not dead before the release, iref_held_ua left unprinted
  else
    let iref_held_ua = 1e6*iref
    echo "iref_held_ua = $&iref_held_ua"
    if iref > 1e-7
      let tstart = -1
      meas tran tstart when in2=1e-7 rise=1 td=$&t_free
      if tstart > 0
        let start_us = 1e6*(tstart - t_free)
        echo "start_us = $&start_us"
      end
    end
  end
end
.endc
.end
