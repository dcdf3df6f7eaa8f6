* OTA copy with held outputs
vdd vdd 0 1.2
xbiash vdd 0 ib_otah ib_cmfbh ib_servoh vcm_inh vcm_outh vmidh bias
vsh vdd ib_servoh 0
xotah vdd 0 iph inh oph onh cmfh vdd 0 ib_otah vcm_inh 0 ota
biph iph 0 v = v(vcm_inh) + v(x)/2
bleak inh 0 i = 1p
vmp hcp oph 0
