v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -500 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 -470 0 0 {name=p2 lab=vss}
C {ipin.sym} -300 -440 0 0 {name=p3 lab=hg}
C {ipin.sym} -300 -410 0 0 {name=p4 lab=hg_n}
C {ipin.sym} -300 -380 0 0 {name=p5 lab=vcm_out}
C {iopin.sym} -300 -350 0 0 {name=p6 lab=outp}
C {iopin.sym} -300 -320 0 0 {name=p7 lab=outn}
C {sg13g2_pr/cap_cmim.sym} 100 -300 0 0 {name=Clg_p[4:0]
model=cap_cmim
w=57.7u
l=57.7u
m=1
spiceprefix=X}
C {lab_pin.sym} 100 -330 0 0 {name=l8 sig_type=std_logic lab=outp}
C {lab_pin.sym} 100 -270 0 0 {name=l9 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 300 -300 0 0 {name=Clg_n[4:0]
model=cap_cmim
w=57.7u
l=57.7u
m=1
spiceprefix=X}
C {lab_pin.sym} 300 -330 0 0 {name=l10 sig_type=std_logic lab=outn}
C {lab_pin.sym} 300 -270 0 0 {name=l11 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 500 -300 0 0 {name=Chg_p[6:0]
model=cap_cmim
w=57.7u
l=57.7u
m=1
spiceprefix=X}
C {lab_pin.sym} 500 -330 0 0 {name=l12 sig_type=std_logic lab=hgp}
C {lab_pin.sym} 500 -270 0 0 {name=l13 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 700 -300 0 0 {name=Chg_n[6:0]
model=cap_cmim
w=57.7u
l=57.7u
m=1
spiceprefix=X}
C {lab_pin.sym} 700 -330 0 0 {name=l14 sig_type=std_logic lab=hgn}
C {lab_pin.sym} 700 -270 0 0 {name=l15 sig_type=std_logic lab=vss}
T {Unit cap_cmim 57.7u x 57.7u: 5.00 pF at cap_typ. Cout_lg 5 units (25 pF) always on, Cout_hg 7 units (35 pF) in high gain} 100 -420 0 0 0.25 0.25 {}
T {MIM in both, so the low-gain THD and both bandwidths see a linear load at every corner} 100 -390 0 0 0.25 0.25 {}
T {Bandwidth at gm 96 uS with the 2 pF load: 1.6 kHz high gain (1/155), 17.7 kHz low gain (5/160)} 100 -360 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 0 0 0 {name=MNSp
l=0.3u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 120 -30 2 0 {name=l16 sig_type=std_logic lab=outp}
C {lab_pin.sym} 80 0 0 0 {name=l17 sig_type=std_logic lab=hg}
C {lab_pin.sym} 120 30 2 0 {name=l18 sig_type=std_logic lab=hgp}
C {lab_pin.sym} 120 0 2 0 {name=l19 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 150 0 0 {name=MPSp
l=0.3u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 120 180 2 0 {name=l20 sig_type=std_logic lab=hgp}
C {lab_pin.sym} 80 150 0 0 {name=l21 sig_type=std_logic lab=hg_n}
C {lab_pin.sym} 120 120 2 0 {name=l22 sig_type=std_logic lab=outp}
C {lab_pin.sym} 120 150 2 0 {name=l23 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=MNRp
l=0.3u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 320 -30 2 0 {name=l24 sig_type=std_logic lab=hgp}
C {lab_pin.sym} 280 0 0 0 {name=l25 sig_type=std_logic lab=hg_n}
C {lab_pin.sym} 320 30 2 0 {name=l26 sig_type=std_logic lab=vcm_out}
C {lab_pin.sym} 320 0 2 0 {name=l27 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 150 0 0 {name=MPRp
l=0.3u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 320 180 2 0 {name=l28 sig_type=std_logic lab=vcm_out}
C {lab_pin.sym} 280 150 0 0 {name=l29 sig_type=std_logic lab=hg}
C {lab_pin.sym} 320 120 2 0 {name=l30 sig_type=std_logic lab=hgp}
C {lab_pin.sym} 320 150 2 0 {name=l31 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MNSn
l=0.3u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 620 -30 2 0 {name=l32 sig_type=std_logic lab=outn}
C {lab_pin.sym} 580 0 0 0 {name=l33 sig_type=std_logic lab=hg}
C {lab_pin.sym} 620 30 2 0 {name=l34 sig_type=std_logic lab=hgn}
C {lab_pin.sym} 620 0 2 0 {name=l35 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 150 0 0 {name=MPSn
l=0.3u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 620 180 2 0 {name=l36 sig_type=std_logic lab=hgn}
C {lab_pin.sym} 580 150 0 0 {name=l37 sig_type=std_logic lab=hg_n}
C {lab_pin.sym} 620 120 2 0 {name=l38 sig_type=std_logic lab=outn}
C {lab_pin.sym} 620 150 2 0 {name=l39 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=MNRn
l=0.3u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 820 -30 2 0 {name=l40 sig_type=std_logic lab=hgn}
C {lab_pin.sym} 780 0 0 0 {name=l41 sig_type=std_logic lab=hg_n}
C {lab_pin.sym} 820 30 2 0 {name=l42 sig_type=std_logic lab=vcm_out}
C {lab_pin.sym} 820 0 2 0 {name=l43 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 150 0 0 {name=MPRn
l=0.3u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 820 180 2 0 {name=l44 sig_type=std_logic lab=vcm_out}
C {lab_pin.sym} 780 150 0 0 {name=l45 sig_type=std_logic lab=hg}
C {lab_pin.sym} 820 120 2 0 {name=l46 sig_type=std_logic lab=hgn}
C {lab_pin.sym} 820 150 2 0 {name=l47 sig_type=std_logic lab=vdd}
T {Series gate adds Cout_hg when hg = 1, shunt gate holds it at vcm_out when hg = 0} 100 -100 0 0 0.25 0.25 {}
T {L 0.3u, PMOS 2x NMOS: Ron about 13k worst at slow_cold over 0.25 to 0.85 V against 20k} 100 -70 0 0 0.25 0.25 {}
C {capa.sym} 100 400 0 0 {name=Cwire_hg value=30f m=1}
C {lab_pin.sym} 100 370 0 0 {name=l48 sig_type=std_logic lab=hg}
C {lab_pin.sym} 100 430 0 0 {name=l49 sig_type=std_logic lab=vss}
T {wire load estimate, dropped once drawn} 140 440 0 0 0.2 0.2 {}
T {about 300 um of Metal2 at 0.1 fF/um, across both halves to the four gates it drives} 140 470 0 0 0.2 0.2 {}
C {capa.sym} 700 400 0 0 {name=Cwire_hg_n value=30f m=1}
C {lab_pin.sym} 700 370 0 0 {name=l50 sig_type=std_logic lab=hg_n}
C {lab_pin.sym} 700 430 0 0 {name=l51 sig_type=std_logic lab=vss}
T {wire load estimate, dropped once drawn} 740 440 0 0 0.2 0.2 {}
T {about 300 um of Metal2 at 0.1 fF/um, across both halves to the four gates it drives} 740 470 0 0 0.2 0.2 {}
