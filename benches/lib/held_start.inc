* TWO-PASS OPERATING POINT
* At slow_cold Newton finds no operating point from the default start, and
* the pseudo-transient cannot act through the 1 EH DC loops, which stay open
* while it runs. The first pass closes each of those loops with a 1 kOhm
* resistor beside its inductor, both shorts at DC, so the settled end of a
* transient is the circuit's own operating point. The second pass takes the
* resistors out and seeds every named node of the core with that end point.
* A .nodeset is released once the first iterations have converged, so the
* operating point found is the circuit's own.
.param held_r = 1k
rdcp_start dcp xdut.vip {held_r} noisy=0
rdcn_start dcn xdut.vin {held_r} noisy=0
rservo_start xdut.hpp xdut.hpn {held_r} noisy=0
rsump_start xdut.xservo.sump svref {held_r} noisy=0
rsumn_start xdut.xservo.sumn svref {held_r} noisy=0

* OUTPUTS, INPUTS AND SWITCHED NODES
.nodeset v(outn)={held_ns1}
.nodeset v(outp)={held_ns2}
.nodeset v(xdut.vin)={held_ns3}
.nodeset v(xdut.vip)={held_ns4}
.nodeset v(xdut.xn)={held_ns5}
.nodeset v(xdut.xp)={held_ns6}
.nodeset v(xdut.fbn)={held_ns7}
.nodeset v(xdut.fbp)={held_ns8}
.nodeset v(xdut.hpn)={held_ns9}
.nodeset v(xdut.hpp)={held_ns10}
.nodeset v(xdut.hpcn)={held_ns11}
.nodeset v(xdut.hpcp)={held_ns12}
.nodeset v(xdut.xcaps.lgn)={held_ns13}
.nodeset v(xdut.xcaps.lgp)={held_ns14}
.nodeset v(xdut.xcout.hgn)={held_ns15}
.nodeset v(xdut.xcout.hgp)={held_ns16}
.param held_ns1=0 held_ns2=0 held_ns3=0 held_ns4=0 held_ns5=0 held_ns6=0
.param held_ns7=0 held_ns8=0 held_ns9=0 held_ns10=0 held_ns11=0 held_ns12=0
.param held_ns13=0 held_ns14=0 held_ns15=0 held_ns16=0

* BIAS
.nodeset v(xdut.ib_cmfb)={held_ns17}
.nodeset v(xdut.ib_ota)={held_ns18}
.nodeset v(xdut.ib_servo)={held_ns19}
.nodeset v(xdut.vcm_in)={held_ns20}
.nodeset v(xdut.vcm_out)={held_ns21}
.nodeset v(xdut.vmid)={held_ns22}
.nodeset v(xdut.xbias.dmid)={held_ns23}
.nodeset v(xdut.xbias.dtop)={held_ns24}
.nodeset v(xdut.xbias.nb)={held_ns25}
.nodeset v(xdut.xbias.ns)={held_ns26}
.nodeset v(xdut.xbias.pb)={held_ns27}
.nodeset v(xdut.xbias.sx)={held_ns28}
.nodeset v(xdut.xbias.sy)={held_ns29}
.param held_ns17=0 held_ns18=0 held_ns19=0 held_ns20=0 held_ns21=0 held_ns22=0
.param held_ns23=0 held_ns24=0 held_ns25=0 held_ns26=0 held_ns27=0 held_ns28=0
.param held_ns29=0

* OTA
.nodeset v(xdut.xota.bm_n)={held_ns30}
.nodeset v(xdut.xota.bm_p)={held_ns31}
.nodeset v(xdut.xota.bt_n)={held_ns32}
.nodeset v(xdut.xota.bt_p)={held_ns33}
.nodeset v(xdut.xota.fold_a)={held_ns34}
.nodeset v(xdut.xota.fold_b)={held_ns35}
.nodeset v(xdut.xota.ncg_n)={held_ns36}
.nodeset v(xdut.xota.ncg_p)={held_ns37}
.nodeset v(xdut.xota.src_n)={held_ns38}
.nodeset v(xdut.xota.src_p)={held_ns39}
.nodeset v(xdut.xota.tail)={held_ns40}
.nodeset v(xdut.xota.top_n)={held_ns41}
.nodeset v(xdut.xota.top_p)={held_ns42}
.nodeset v(xdut.xota.vbn)={held_ns43}
.nodeset v(xdut.xota.vbpc)={held_ns44}
.nodeset v(xdut.xota.vgpr)={held_ns45}
.nodeset v(xdut.xota.vra)={held_ns46}
.nodeset v(xdut.xota.vref)={held_ns47}
.nodeset v(xdut.xota.pr_n1)={held_ns48}
.nodeset v(xdut.xota.pr_n2)={held_ns49}
.nodeset v(xdut.xota.pr_n3)={held_ns50}
.nodeset v(xdut.xota.pr_n4)={held_ns51}
.nodeset v(xdut.xota.pr_n5)={held_ns52}
.nodeset v(xdut.xota.pr_p1)={held_ns53}
.nodeset v(xdut.xota.pr_p2)={held_ns54}
.nodeset v(xdut.xota.pr_p3)={held_ns55}
.nodeset v(xdut.xota.pr_p4)={held_ns56}
.nodeset v(xdut.xota.pr_p5)={held_ns57}
.param held_ns30=0 held_ns31=0 held_ns32=0 held_ns33=0 held_ns34=0 held_ns35=0
.param held_ns36=0 held_ns37=0 held_ns38=0 held_ns39=0 held_ns40=0 held_ns41=0
.param held_ns42=0 held_ns43=0 held_ns44=0 held_ns45=0 held_ns46=0 held_ns47=0
.param held_ns48=0 held_ns49=0 held_ns50=0 held_ns51=0 held_ns52=0 held_ns53=0
.param held_ns54=0 held_ns55=0 held_ns56=0 held_ns57=0

* CMFB
.nodeset v(xdut.xcmfb.sn)={held_ns58}
.nodeset v(xdut.xcmfb.sp)={held_ns59}
.nodeset v(xdut.xcmfb.sum)={held_ns60}
.nodeset v(xdut.xcmfb.vbt)={held_ns61}
.param held_ns58=0 held_ns59=0 held_ns60=0 held_ns61=0

* SERVO
.nodeset v(xdut.xservo.cd)={held_ns62}
.nodeset v(xdut.xservo.ce)={held_ns63}
.nodeset v(xdut.xservo.cg)={held_ns64}
.nodeset v(xdut.xservo.cms)={held_ns65}
.nodeset v(xdut.xservo.ct)={held_ns66}
.nodeset v(xdut.xservo.cxn)={held_ns67}
.nodeset v(xdut.xservo.cxp)={held_ns68}
.nodeset v(xdut.xservo.gn)={held_ns69}
.nodeset v(xdut.xservo.gp)={held_ns70}
.nodeset v(xdut.xservo.gr)={held_ns71}
.nodeset v(xdut.xservo.kd)={held_ns72}
.nodeset v(xdut.xservo.ke)={held_ns73}
.nodeset v(xdut.xservo.kt)={held_ns74}
.nodeset v(xdut.xservo.l1n)={held_ns75}
.nodeset v(xdut.xservo.l1p)={held_ns76}
.nodeset v(xdut.xservo.l1r)={held_ns77}
.nodeset v(xdut.xservo.midn)={held_ns78}
.nodeset v(xdut.xservo.midp)={held_ns79}
.nodeset v(xdut.xservo.nb)={held_ns80}
.nodeset v(xdut.xservo.rsd)={held_ns81}
.nodeset v(xdut.xservo.rstn)={held_ns82}
.nodeset v(xdut.xservo.sumn)={held_ns83}
.nodeset v(xdut.xservo.sump)={held_ns84}
.nodeset v(xdut.xservo.tail)={held_ns85}
.nodeset v(xdut.xservo.vbl)={held_ns86}
.nodeset v(xdut.xservo.vrp)={held_ns87}
.nodeset v(xdut.xservo.wa)={held_ns88}
.nodeset v(xdut.xservo.wb)={held_ns89}
.nodeset v(xdut.xservo.xa)={held_ns90}
.nodeset v(xdut.xservo.xb)={held_ns91}
.nodeset v(xdut.xservo.za)={held_ns92}
.nodeset v(xdut.xservo.zb)={held_ns93}
.nodeset v(xdut.xservo.pran1)={held_ns94}
.nodeset v(xdut.xservo.pran2)={held_ns95}
.nodeset v(xdut.xservo.pran3)={held_ns96}
.nodeset v(xdut.xservo.pran4)={held_ns97}
.nodeset v(xdut.xservo.pran5)={held_ns98}
.nodeset v(xdut.xservo.prap1)={held_ns99}
.nodeset v(xdut.xservo.prap2)={held_ns100}
.nodeset v(xdut.xservo.prap3)={held_ns101}
.nodeset v(xdut.xservo.prap4)={held_ns102}
.nodeset v(xdut.xservo.prap5)={held_ns103}
.nodeset v(xdut.xservo.prbn1)={held_ns104}
.nodeset v(xdut.xservo.prbn2)={held_ns105}
.nodeset v(xdut.xservo.prbn3)={held_ns106}
.nodeset v(xdut.xservo.prbn4)={held_ns107}
.nodeset v(xdut.xservo.prbn5)={held_ns108}
.nodeset v(xdut.xservo.prbp1)={held_ns109}
.nodeset v(xdut.xservo.prbp2)={held_ns110}
.nodeset v(xdut.xservo.prbp3)={held_ns111}
.nodeset v(xdut.xservo.prbp4)={held_ns112}
.nodeset v(xdut.xservo.prbp5)={held_ns113}
.param held_ns62=0 held_ns63=0 held_ns64=0 held_ns65=0 held_ns66=0 held_ns67=0
.param held_ns68=0 held_ns69=0 held_ns70=0 held_ns71=0 held_ns72=0 held_ns73=0
.param held_ns74=0 held_ns75=0 held_ns76=0 held_ns77=0 held_ns78=0 held_ns79=0
.param held_ns80=0 held_ns81=0 held_ns82=0 held_ns83=0 held_ns84=0 held_ns85=0
.param held_ns86=0 held_ns87=0 held_ns88=0 held_ns89=0 held_ns90=0 held_ns91=0
.param held_ns92=0 held_ns93=0 held_ns94=0 held_ns95=0 held_ns96=0 held_ns97=0
.param held_ns98=0 held_ns99=0 held_ns100=0 held_ns101=0 held_ns102=0 held_ns103=0
.param held_ns104=0 held_ns105=0 held_ns106=0 held_ns107=0 held_ns108=0 held_ns109=0
.param held_ns110=0 held_ns111=0 held_ns112=0 held_ns113=0

* RESET BUFFER AND SERVO OUTPUT STAGE
.nodeset v(xdut.xota.buffer_dio)={held_ns114}
.nodeset v(xdut.xota.buffer_out)={held_ns115}
.nodeset v(xdut.xota.buffer_tail)={held_ns116}
.nodeset v(xdut.xota.rstb)={held_ns117}
.nodeset v(xdut.xota.vreset)={held_ns118}
.nodeset v(xdut.xservo.cresn)={held_ns119}
.nodeset v(xdut.xservo.cresp)={held_ns120}
.param held_ns114=0 held_ns115=0 held_ns116=0 held_ns117=0 held_ns118=0 held_ns119=0 held_ns120=0

.control
* FIRST PASS
* The pseudo-transient starts the circuit from zero with 1 us steps, its
* sources ramped over 100 us, and the transient carries it on for 20 s.
* Without the ramp the start stopped on "timestep too small" at tt in high
* gain with the drawn OTA's merged netlist. At slow_cold the servo outputs end the
* 2 ms 3 mV short of their level and settle within about 2 s, paced by the
* leakage at the common-mode sense node cms. The .nodeset values stay at 0
* until the second pass, because ngspice starts the pseudo-transient from
* them: half-supply values gave a NaN start at ff_hot_low and a collapsed
* step at slow_cold.
optran 0 0 0 1u 2m 100u
tran 20m 20
let held_last = length(time) - 1

* SECOND PASS
* Same order as the .nodeset lines above. A zero step turns the
* pseudo-transient off, so a second pass that fails stops the run instead
* of landing on a transient point.
set held_nodes = ( )
set held_nodes = ( $held_nodes outn outp xdut.vin xdut.vip xdut.xn xdut.xp )
set held_nodes = ( $held_nodes xdut.fbn xdut.fbp xdut.hpn xdut.hpp xdut.hpcn xdut.hpcp )
set held_nodes = ( $held_nodes xdut.xcaps.lgn xdut.xcaps.lgp xdut.xcout.hgn xdut.xcout.hgp xdut.ib_cmfb xdut.ib_ota )
set held_nodes = ( $held_nodes xdut.ib_servo xdut.vcm_in xdut.vcm_out xdut.vmid xdut.xbias.dmid xdut.xbias.dtop )
set held_nodes = ( $held_nodes xdut.xbias.nb xdut.xbias.ns xdut.xbias.pb xdut.xbias.sx xdut.xbias.sy xdut.xota.bm_n )
set held_nodes = ( $held_nodes xdut.xota.bm_p xdut.xota.bt_n xdut.xota.bt_p xdut.xota.fold_a xdut.xota.fold_b xdut.xota.ncg_n )
set held_nodes = ( $held_nodes xdut.xota.ncg_p xdut.xota.src_n xdut.xota.src_p xdut.xota.tail xdut.xota.top_n xdut.xota.top_p )
set held_nodes = ( $held_nodes xdut.xota.vbn xdut.xota.vbpc xdut.xota.vgpr xdut.xota.vra xdut.xota.vref xdut.xota.pr_n1 )
set held_nodes = ( $held_nodes xdut.xota.pr_n2 xdut.xota.pr_n3 xdut.xota.pr_n4 xdut.xota.pr_n5 xdut.xota.pr_p1 xdut.xota.pr_p2 )
set held_nodes = ( $held_nodes xdut.xota.pr_p3 xdut.xota.pr_p4 xdut.xota.pr_p5 xdut.xcmfb.sn xdut.xcmfb.sp xdut.xcmfb.sum )
set held_nodes = ( $held_nodes xdut.xcmfb.vbt xdut.xservo.cd xdut.xservo.ce xdut.xservo.cg xdut.xservo.cms xdut.xservo.ct )
set held_nodes = ( $held_nodes xdut.xservo.cxn xdut.xservo.cxp xdut.xservo.gn xdut.xservo.gp xdut.xservo.gr xdut.xservo.kd )
set held_nodes = ( $held_nodes xdut.xservo.ke xdut.xservo.kt xdut.xservo.l1n xdut.xservo.l1p xdut.xservo.l1r xdut.xservo.midn )
set held_nodes = ( $held_nodes xdut.xservo.midp xdut.xservo.nb xdut.xservo.rsd xdut.xservo.rstn xdut.xservo.sumn xdut.xservo.sump )
set held_nodes = ( $held_nodes xdut.xservo.tail xdut.xservo.vbl xdut.xservo.vrp xdut.xservo.wa xdut.xservo.wb xdut.xservo.xa )
set held_nodes = ( $held_nodes xdut.xservo.xb xdut.xservo.za xdut.xservo.zb xdut.xservo.pran1 xdut.xservo.pran2 xdut.xservo.pran3 )
set held_nodes = ( $held_nodes xdut.xservo.pran4 xdut.xservo.pran5 xdut.xservo.prap1 xdut.xservo.prap2 xdut.xservo.prap3 xdut.xservo.prap4 )
set held_nodes = ( $held_nodes xdut.xservo.prap5 xdut.xservo.prbn1 xdut.xservo.prbn2 xdut.xservo.prbn3 xdut.xservo.prbn4 xdut.xservo.prbn5 )
set held_nodes = ( $held_nodes xdut.xservo.prbp1 xdut.xservo.prbp2 xdut.xservo.prbp3 xdut.xservo.prbp4 xdut.xservo.prbp5 )
set held_nodes = ( $held_nodes xdut.xota.buffer_dio xdut.xota.buffer_out xdut.xota.buffer_tail xdut.xota.rstb )
set held_nodes = ( $held_nodes xdut.xota.vreset xdut.xservo.cresn xdut.xservo.cresp )
let held_k = 1
foreach node $held_nodes
  let held_v = v($node)[held_last]
  alterparam held_ns$&held_k = $&held_v
  let held_k = held_k + 1
end
alterparam held_r = 1e30
optran 1 1 1 0 1m 0
reset
.endc
