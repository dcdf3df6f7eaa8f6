* phachop channel: analog core and the channel with its chopper logic

.include build/chop_ctrl/chop_ctrl.spice

* ANALOG CORE
* The feedback taps (fbsp, fbsn into CH_fb, svp, svn into the servo) and the
* CMFB node (vcmfb_o out of the CMFB, vcmfb_i into the OTA's sinks) are ports
* so that a stability bench can break each loop; the channel joins them.
.subckt channel_core vdd vss inp inn outp outn fbsp fbsn svp svn vcmfb_o vcmfb_i
+ c1 c1_n c2 c2_n d1 d2 hg_q hg_qn rst

* bias and references
xbias vdd vss ib_ota ib_cmfb ib_servo vcm_in vcm_out vmid bias

* input chopper and capacitor array
xchin vdd vss c1 c1_n c2 c2_n inp inn xp xn chopper
xcaps vdd vss hg_q hg_qn vcm_out xp xn fbp fbn hpcp hpcn vip vin cap_array

* OTA with its demodulator, CMFB, output capacitors
xota vdd vss vip vin outp outn vcmfb_i d1 d2 ib_ota vcm_in rst ota
xcmfb vdd vss outp outn vcm_out vcmfb_o ib_cmfb cmfb
xcout vdd vss hg_q hg_qn vcm_out outp outn cap_out

* feedback chopper, crossed so that outp follows inp
xchfb vdd vss c1 c1_n c2 c2_n fbsn fbsp fbp fbn chopper

* DC servo and its chopper
xservo vdd vss rst svp svn hpp hpn vcm_out vmid ib_servo servo
xchhp vdd vss c1 c1_n c2 c2_n hpp hpn hpcp hpcn chopper
.ends channel_core

* CHANNEL
.subckt channel vdd vss inp inn outp outn ph1 ph2 hg rst_n
xctrl vdd vss ph1 ph2 hg rst_n c1 c1_n c2 c2_n d1 d2 hg_q hg_qn rst chop_ctrl
xcore vdd vss inp inn outp outn outp outn outp outn vcmfb vcmfb
+ c1 c1_n c2 c2_n d1 d2 hg_q hg_qn rst channel_core
.ends channel
