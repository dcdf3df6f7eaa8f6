v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -600 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 -570 0 0 {name=p2 lab=vss}
C {ipin.sym} -300 -540 0 0 {name=p3 lab=hg}
C {ipin.sym} -300 -510 0 0 {name=p4 lab=hg_n}
C {ipin.sym} -300 -480 0 0 {name=p5 lab=vcm_out}
C {ipin.sym} -300 -450 0 0 {name=p6 lab=xp}
C {ipin.sym} -300 -420 0 0 {name=p7 lab=xn}
C {ipin.sym} -300 -390 0 0 {name=p8 lab=fbp}
C {ipin.sym} -300 -360 0 0 {name=p9 lab=fbn}
C {ipin.sym} -300 -330 0 0 {name=p10 lab=hpp}
C {ipin.sym} -300 -300 0 0 {name=p11 lab=hpn}
C {iopin.sym} -300 -270 0 0 {name=p12 lab=vip}
C {iopin.sym} -300 -240 0 0 {name=p13 lab=vin}
C {sg13g2_pr/cap_cmim.sym} 100 -300 0 0 {name=Cin_p[99:0]
model=cap_cmim
w=8.11u
l=8.11u
m=1
spiceprefix=X}
C {lab_pin.sym} 100 -330 0 0 {name=l14 sig_type=std_logic lab=xp}
C {lab_pin.sym} 100 -270 0 0 {name=l15 sig_type=std_logic lab=vip}
C {sg13g2_pr/cap_cmim.sym} 300 -300 0 0 {name=Cin_n[99:0]
model=cap_cmim
w=8.11u
l=8.11u
m=1
spiceprefix=X}
C {lab_pin.sym} 300 -330 0 0 {name=l16 sig_type=std_logic lab=xn}
C {lab_pin.sym} 300 -270 0 0 {name=l17 sig_type=std_logic lab=vin}
C {sg13g2_pr/cap_cmim.sym} 500 -300 0 0 {name=Cfb_p
model=cap_cmim
w=8.11u
l=8.11u
m=1
spiceprefix=X}
C {lab_pin.sym} 500 -330 0 0 {name=l18 sig_type=std_logic lab=fbp}
C {lab_pin.sym} 500 -270 0 0 {name=l19 sig_type=std_logic lab=vip}
C {sg13g2_pr/cap_cmim.sym} 700 -300 0 0 {name=Cfb_n
model=cap_cmim
w=8.11u
l=8.11u
m=1
spiceprefix=X}
C {lab_pin.sym} 700 -330 0 0 {name=l20 sig_type=std_logic lab=fbn}
C {lab_pin.sym} 700 -270 0 0 {name=l21 sig_type=std_logic lab=vin}
C {sg13g2_pr/cap_cmim.sym} 900 -300 0 0 {name=Cfblg_p[3:0]
model=cap_cmim
w=8.11u
l=8.11u
m=1
spiceprefix=X}
C {lab_pin.sym} 900 -330 0 0 {name=l22 sig_type=std_logic lab=lgp}
C {lab_pin.sym} 900 -270 0 0 {name=l23 sig_type=std_logic lab=vip}
C {sg13g2_pr/cap_cmim.sym} 1100 -300 0 0 {name=Cfblg_n[3:0]
model=cap_cmim
w=8.11u
l=8.11u
m=1
spiceprefix=X}
C {lab_pin.sym} 1100 -330 0 0 {name=l24 sig_type=std_logic lab=lgn}
C {lab_pin.sym} 1100 -270 0 0 {name=l25 sig_type=std_logic lab=vin}
C {sg13g2_pr/cap_cmim.sym} 1300 -300 0 0 {name=Chp_p[39:0]
model=cap_cmim
w=8.11u
l=8.11u
m=1
spiceprefix=X}
C {lab_pin.sym} 1300 -330 0 0 {name=l26 sig_type=std_logic lab=hpp}
C {lab_pin.sym} 1300 -270 0 0 {name=l27 sig_type=std_logic lab=vip}
C {sg13g2_pr/cap_cmim.sym} 1500 -300 0 0 {name=Chp_n[39:0]
model=cap_cmim
w=8.11u
l=8.11u
m=1
spiceprefix=X}
C {lab_pin.sym} 1500 -330 0 0 {name=l28 sig_type=std_logic lab=hpn}
C {lab_pin.sym} 1500 -270 0 0 {name=l29 sig_type=std_logic lab=vin}
C {sg13g2_pr/cap_cmim.sym} 1700 -300 0 0 {name=Cdum[105:0]
model=cap_cmim
w=8.11u
l=8.11u
m=1
spiceprefix=X}
C {lab_pin.sym} 1700 -330 0 0 {name=l30 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1700 -270 0 0 {name=l31 sig_type=std_logic lab=vss}
T {Cu = cap_cmim 8.11u x 8.11u: 99.96 fF at cap_typ (1.5 fF/um2 plus 40 aF/um of edge), 90.1 fF at cap_bcs, 109.8 fF at cap_wcs} 100 -420 0 0 0.25 0.25 {}
T {Cin 100 Cu, Cfb 1 Cu, Cfb_lg 4 Cu, Chp 40 Cu a side: 40.0 dB = 100:1, 26.0 dB = 100:5, Chp/Cin = 0.4, so 300 mV of offset needs 0.375 V a side from the servo} 100 -390 0 0 0.25 0.25 {}
T {Top plate (c0) on the driven side, bottom plate on vip/vin. Every unit its own instance for its own mismatch draw} 100 -360 0 0 0.25 0.25 {}
T {Dummy units: ring of 76 around a 16 x 20 core} 1700 -240 0 0 0.2 0.2 {}
T {of 290 active units and 30 fill units} 1700 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 0 0 0 {name=MNSp
l=0.3u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 120 -30 2 0 {name=l32 sig_type=std_logic lab=fbp}
C {lab_pin.sym} 80 0 0 0 {name=l33 sig_type=std_logic lab=hg_n}
C {lab_pin.sym} 120 30 2 0 {name=l34 sig_type=std_logic lab=lgp}
C {lab_pin.sym} 120 0 2 0 {name=l35 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 150 0 0 {name=MPSp
l=0.3u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 120 180 2 0 {name=l36 sig_type=std_logic lab=lgp}
C {lab_pin.sym} 80 150 0 0 {name=l37 sig_type=std_logic lab=hg}
C {lab_pin.sym} 120 120 2 0 {name=l38 sig_type=std_logic lab=fbp}
C {lab_pin.sym} 120 150 2 0 {name=l39 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=MNRp
l=0.3u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 320 -30 2 0 {name=l40 sig_type=std_logic lab=lgp}
C {lab_pin.sym} 280 0 0 0 {name=l41 sig_type=std_logic lab=hg}
C {lab_pin.sym} 320 30 2 0 {name=l42 sig_type=std_logic lab=vcm_out}
C {lab_pin.sym} 320 0 2 0 {name=l43 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 150 0 0 {name=MPRp
l=0.3u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 320 180 2 0 {name=l44 sig_type=std_logic lab=vcm_out}
C {lab_pin.sym} 280 150 0 0 {name=l45 sig_type=std_logic lab=hg_n}
C {lab_pin.sym} 320 120 2 0 {name=l46 sig_type=std_logic lab=lgp}
C {lab_pin.sym} 320 150 2 0 {name=l47 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MNSn
l=0.3u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 620 -30 2 0 {name=l48 sig_type=std_logic lab=fbn}
C {lab_pin.sym} 580 0 0 0 {name=l49 sig_type=std_logic lab=hg_n}
C {lab_pin.sym} 620 30 2 0 {name=l50 sig_type=std_logic lab=lgn}
C {lab_pin.sym} 620 0 2 0 {name=l51 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 150 0 0 {name=MPSn
l=0.3u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 620 180 2 0 {name=l52 sig_type=std_logic lab=lgn}
C {lab_pin.sym} 580 150 0 0 {name=l53 sig_type=std_logic lab=hg}
C {lab_pin.sym} 620 120 2 0 {name=l54 sig_type=std_logic lab=fbn}
C {lab_pin.sym} 620 150 2 0 {name=l55 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=MNRn
l=0.3u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 820 -30 2 0 {name=l56 sig_type=std_logic lab=lgn}
C {lab_pin.sym} 780 0 0 0 {name=l57 sig_type=std_logic lab=hg}
C {lab_pin.sym} 820 30 2 0 {name=l58 sig_type=std_logic lab=vcm_out}
C {lab_pin.sym} 820 0 2 0 {name=l59 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 150 0 0 {name=MPRn
l=0.3u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 820 180 2 0 {name=l60 sig_type=std_logic lab=vcm_out}
C {lab_pin.sym} 780 150 0 0 {name=l61 sig_type=std_logic lab=hg_n}
C {lab_pin.sym} 820 120 2 0 {name=l62 sig_type=std_logic lab=lgn}
C {lab_pin.sym} 820 150 2 0 {name=l63 sig_type=std_logic lab=vdd}
T {Series gate joins Cfb_lg to fb when hg = 0, shunt gate ties it to vcm_out when hg = 1} 100 -100 0 0 0.25 0.25 {}
T {L 0.3u, PMOS 2x NMOS: Ron about 13k worst at slow_cold over 0.25 to 0.85 V against 20k} 100 -70 0 0 0.25 0.25 {}
