* TWO-PASS OPERATING POINT
* At slow_cold Newton finds no operating point from the default start, and
* the pseudo-transient cannot act through the 1 EH DC loops, which stay open
* while it runs. The first pass closes the same loops through resistors as
* well, so a pseudo-transient from zero settles them. It also holds the servo
* outputs and the femtoampere sense node of their common-mode loop at a copy
* of vmid, near where that loop puts them. The second pass takes the
* resistors out and starts from the first pass's voltages on the OTA and
* servo nodes, but not on the OTA's pseudo-resistor chains, which are still
* moving after 2 ms. A .nodeset only seeds the first iterations and is then
* released, so the operating point is the circuit's own. The second pass may
* fall back on gmin or source stepping, never on the pseudo-transient.
.param held_r = 1k
rdcp_start dcp xdut.vip {held_r} noisy=0
rdcn_start dcn xdut.vin {held_r} noisy=0
bsvmid_start svmid_start 0 v = v(xdut.vmid)
rservop_start xdut.hpp svmid_start {held_r} noisy=0
rservon_start xdut.hpn svmid_start {held_r} noisy=0
rsump_start xdut.xservo.sump svref {held_r} noisy=0
rsumn_start xdut.xservo.sumn svref {held_r} noisy=0
rcms_start xdut.xservo.cms svmid_start {held_r} noisy=0

* OUTPUTS AND INPUTS
.nodeset v(outn)={held_ns1}
.nodeset v(outp)={held_ns2}
.nodeset v(xdut.hpn)={held_ns3}
.nodeset v(xdut.hpp)={held_ns4}
.nodeset v(xdut.vin)={held_ns5}
.nodeset v(xdut.vip)={held_ns6}
.param held_ns1={vdd/2} held_ns2={vdd/2} held_ns3={vdd/2} held_ns4={vdd/2} held_ns5={vdd/2} held_ns6={vdd/2}

* OTA
.nodeset v(xdut.xota.bm_n)={held_ns7}
.nodeset v(xdut.xota.bm_p)={held_ns8}
.nodeset v(xdut.xota.bt_n)={held_ns9}
.nodeset v(xdut.xota.bt_p)={held_ns10}
.nodeset v(xdut.xota.fold_a)={held_ns11}
.nodeset v(xdut.xota.fold_b)={held_ns12}
.nodeset v(xdut.xota.ncg_n)={held_ns13}
.nodeset v(xdut.xota.ncg_p)={held_ns14}
.nodeset v(xdut.xota.src_n)={held_ns15}
.nodeset v(xdut.xota.src_p)={held_ns16}
.nodeset v(xdut.xota.tail)={held_ns17}
.nodeset v(xdut.xota.top_n)={held_ns18}
.nodeset v(xdut.xota.top_p)={held_ns19}
.nodeset v(xdut.xota.vbn)={held_ns20}
.nodeset v(xdut.xota.vbpc)={held_ns21}
.nodeset v(xdut.xota.vgpr)={held_ns22}
.nodeset v(xdut.xota.vra)={held_ns23}
.nodeset v(xdut.xota.vref)={held_ns24}
.param held_ns7={vdd/2} held_ns8={vdd/2} held_ns9={vdd/2} held_ns10={vdd/2} held_ns11={vdd/2} held_ns12={vdd/2}
.param held_ns13={vdd/2} held_ns14={vdd/2} held_ns15={vdd/2} held_ns16={vdd/2} held_ns17={vdd/2} held_ns18={vdd/2}
.param held_ns19={vdd/2} held_ns20={vdd/2} held_ns21={vdd/2} held_ns22={vdd/2} held_ns23={vdd/2} held_ns24={vdd/2}

* SERVO
.nodeset v(xdut.xservo.cd)={held_ns25}
.nodeset v(xdut.xservo.ce)={held_ns26}
.nodeset v(xdut.xservo.cg)={held_ns27}
.nodeset v(xdut.xservo.cms)={held_ns28}
.nodeset v(xdut.xservo.ct)={held_ns29}
.nodeset v(xdut.xservo.cxn)={held_ns30}
.nodeset v(xdut.xservo.cxp)={held_ns31}
.nodeset v(xdut.xservo.gn)={held_ns32}
.nodeset v(xdut.xservo.gp)={held_ns33}
.nodeset v(xdut.xservo.gr)={held_ns34}
.nodeset v(xdut.xservo.kd)={held_ns35}
.nodeset v(xdut.xservo.ke)={held_ns36}
.nodeset v(xdut.xservo.kt)={held_ns37}
.nodeset v(xdut.xservo.l1n)={held_ns38}
.nodeset v(xdut.xservo.l1p)={held_ns39}
.nodeset v(xdut.xservo.l1r)={held_ns40}
.nodeset v(xdut.xservo.midn)={held_ns41}
.nodeset v(xdut.xservo.midp)={held_ns42}
.nodeset v(xdut.xservo.nb)={held_ns43}
.nodeset v(xdut.xservo.rsd)={held_ns44}
.nodeset v(xdut.xservo.rstn)={held_ns45}
.nodeset v(xdut.xservo.sumn)={held_ns46}
.nodeset v(xdut.xservo.sump)={held_ns47}
.nodeset v(xdut.xservo.tail)={held_ns48}
.nodeset v(xdut.xservo.vbl)={held_ns49}
.nodeset v(xdut.xservo.vrp)={held_ns50}
.nodeset v(xdut.xservo.wa)={held_ns51}
.nodeset v(xdut.xservo.wb)={held_ns52}
.nodeset v(xdut.xservo.xa)={held_ns53}
.nodeset v(xdut.xservo.xb)={held_ns54}
.nodeset v(xdut.xservo.za)={held_ns55}
.nodeset v(xdut.xservo.zb)={held_ns56}
.nodeset v(xdut.xservo.pran1)={held_ns57}
.nodeset v(xdut.xservo.pran2)={held_ns58}
.nodeset v(xdut.xservo.pran3)={held_ns59}
.nodeset v(xdut.xservo.pran4)={held_ns60}
.nodeset v(xdut.xservo.pran5)={held_ns61}
.nodeset v(xdut.xservo.prap1)={held_ns62}
.nodeset v(xdut.xservo.prap2)={held_ns63}
.nodeset v(xdut.xservo.prap3)={held_ns64}
.nodeset v(xdut.xservo.prap4)={held_ns65}
.nodeset v(xdut.xservo.prap5)={held_ns66}
.nodeset v(xdut.xservo.prbn1)={held_ns67}
.nodeset v(xdut.xservo.prbn2)={held_ns68}
.nodeset v(xdut.xservo.prbn3)={held_ns69}
.nodeset v(xdut.xservo.prbn4)={held_ns70}
.nodeset v(xdut.xservo.prbn5)={held_ns71}
.nodeset v(xdut.xservo.prbp1)={held_ns72}
.nodeset v(xdut.xservo.prbp2)={held_ns73}
.nodeset v(xdut.xservo.prbp3)={held_ns74}
.nodeset v(xdut.xservo.prbp4)={held_ns75}
.nodeset v(xdut.xservo.prbp5)={held_ns76}
.param held_ns25={vdd/2} held_ns26={vdd/2} held_ns27={vdd/2} held_ns28={vdd/2} held_ns29={vdd/2} held_ns30={vdd/2}
.param held_ns31={vdd/2} held_ns32={vdd/2} held_ns33={vdd/2} held_ns34={vdd/2} held_ns35={vdd/2} held_ns36={vdd/2}
.param held_ns37={vdd/2} held_ns38={vdd/2} held_ns39={vdd/2} held_ns40={vdd/2} held_ns41={vdd/2} held_ns42={vdd/2}
.param held_ns43={vdd/2} held_ns44={vdd/2} held_ns45={vdd/2} held_ns46={vdd/2} held_ns47={vdd/2} held_ns48={vdd/2}
.param held_ns49={vdd/2} held_ns50={vdd/2} held_ns51={vdd/2} held_ns52={vdd/2} held_ns53={vdd/2} held_ns54={vdd/2}
.param held_ns55={vdd/2} held_ns56={vdd/2} held_ns57={vdd/2} held_ns58={vdd/2} held_ns59={vdd/2} held_ns60={vdd/2}
.param held_ns61={vdd/2} held_ns62={vdd/2} held_ns63={vdd/2} held_ns64={vdd/2} held_ns65={vdd/2} held_ns66={vdd/2}
.param held_ns67={vdd/2} held_ns68={vdd/2} held_ns69={vdd/2} held_ns70={vdd/2} held_ns71={vdd/2} held_ns72={vdd/2}
.param held_ns73={vdd/2} held_ns74={vdd/2} held_ns75={vdd/2} held_ns76={vdd/2}

.control
* FIRST PASS
optran 0 0 0 1u 2m 0
op

* SECOND PASS
* Same order as the .nodeset lines above. A zero step turns the
* pseudo-transient off, so a second pass that fails stops the run.
set held_nodes = ( )
set held_nodes = ( $held_nodes outn outp xdut.hpn xdut.hpp xdut.vin xdut.vip )
set held_nodes = ( $held_nodes xdut.xota.bm_n xdut.xota.bm_p xdut.xota.bt_n xdut.xota.bt_p xdut.xota.fold_a xdut.xota.fold_b )
set held_nodes = ( $held_nodes xdut.xota.ncg_n xdut.xota.ncg_p xdut.xota.src_n xdut.xota.src_p xdut.xota.tail xdut.xota.top_n )
set held_nodes = ( $held_nodes xdut.xota.top_p xdut.xota.vbn xdut.xota.vbpc xdut.xota.vgpr xdut.xota.vra xdut.xota.vref )
set held_nodes = ( $held_nodes xdut.xservo.cd xdut.xservo.ce xdut.xservo.cg xdut.xservo.cms xdut.xservo.ct xdut.xservo.cxn )
set held_nodes = ( $held_nodes xdut.xservo.cxp xdut.xservo.gn xdut.xservo.gp xdut.xservo.gr xdut.xservo.kd xdut.xservo.ke )
set held_nodes = ( $held_nodes xdut.xservo.kt xdut.xservo.l1n xdut.xservo.l1p xdut.xservo.l1r xdut.xservo.midn xdut.xservo.midp )
set held_nodes = ( $held_nodes xdut.xservo.nb xdut.xservo.rsd xdut.xservo.rstn xdut.xservo.sumn xdut.xservo.sump xdut.xservo.tail )
set held_nodes = ( $held_nodes xdut.xservo.vbl xdut.xservo.vrp xdut.xservo.wa xdut.xservo.wb xdut.xservo.xa xdut.xservo.xb )
set held_nodes = ( $held_nodes xdut.xservo.za xdut.xservo.zb xdut.xservo.pran1 xdut.xservo.pran2 xdut.xservo.pran3 xdut.xservo.pran4 )
set held_nodes = ( $held_nodes xdut.xservo.pran5 xdut.xservo.prap1 xdut.xservo.prap2 xdut.xservo.prap3 xdut.xservo.prap4 xdut.xservo.prap5 )
set held_nodes = ( $held_nodes xdut.xservo.prbn1 xdut.xservo.prbn2 xdut.xservo.prbn3 xdut.xservo.prbn4 xdut.xservo.prbn5 xdut.xservo.prbp1 )
set held_nodes = ( $held_nodes xdut.xservo.prbp2 xdut.xservo.prbp3 xdut.xservo.prbp4 xdut.xservo.prbp5 )
let held_k = 1
foreach node $held_nodes
  let held_v = v($node)
  alterparam held_ns$&held_k = $&held_v
  let held_k = held_k + 1
end
alterparam held_r = 1e30
optran 1 1 1 0 1m 0
reset
.endc
