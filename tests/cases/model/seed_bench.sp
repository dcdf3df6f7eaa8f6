* channel core with two choppers, ports renamed at the top
.subckt channel_core vdd vss inp inn outp outn vcmfb_o vcmfb_i
xbias vdd vss ib_ota ib_cmfb ib_servo vcm_in vcm_out vmid bias
xchin vdd vss inp inn xp xn chopper
xota vdd vss vip vin outp outn vcmfb_i d1 d2 ib_ota vcm_in rst ota
xcmfb vdd vss outp outn vcm_out vcmfb_o ib_cmfb cmfb
xchfb vdd vss outn outp fbp fbn chopper
.ends channel_core
xdut vdd vss inp inn op on
+ vcm vcm channel_core
.control
xignored vdd vss a b c d chopper
.endc
