v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -200 -370 0 0 {name=p2 lab=vss}
C {ipin.sym} -200 -340 0 0 {name=p3 lab=c1}
C {ipin.sym} -200 -310 0 0 {name=p4 lab=c1_n}
C {ipin.sym} -200 -280 0 0 {name=p5 lab=c2}
C {ipin.sym} -200 -250 0 0 {name=p6 lab=c2_n}
C {iopin.sym} -200 -220 0 0 {name=p7 lab=ap}
C {iopin.sym} -200 -190 0 0 {name=p8 lab=an}
C {iopin.sym} -200 -160 0 0 {name=p9 lab=bp}
C {iopin.sym} -200 -130 0 0 {name=p10 lab=bn}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -300 0 0 {name=MN1
l=0.3u
w=3u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 120 -330 2 0 {name=l11 sig_type=std_logic lab=ap}
C {lab_pin.sym} 80 -300 0 0 {name=l12 sig_type=std_logic lab=c1}
C {lab_pin.sym} 120 -270 2 0 {name=l13 sig_type=std_logic lab=bp}
C {lab_pin.sym} 120 -300 2 0 {name=l14 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -150 0 0 {name=MP1
l=0.3u
w=6u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 120 -120 2 0 {name=l15 sig_type=std_logic lab=bp}
C {lab_pin.sym} 80 -150 0 0 {name=l16 sig_type=std_logic lab=c1_n}
C {lab_pin.sym} 120 -180 2 0 {name=l17 sig_type=std_logic lab=ap}
C {lab_pin.sym} 120 -150 2 0 {name=l18 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 50 0 0 {name=MND1
l=0.3u
w=1.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 120 20 2 0 {name=l19 sig_type=std_logic lab=bp}
C {lab_pin.sym} 80 50 0 0 {name=l20 sig_type=std_logic lab=c1_n}
C {lab_pin.sym} 120 80 2 0 {name=l21 sig_type=std_logic lab=bp}
C {lab_pin.sym} 120 50 2 0 {name=l22 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 200 0 0 {name=MPD1
l=0.3u
w=3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 120 230 2 0 {name=l23 sig_type=std_logic lab=bp}
C {lab_pin.sym} 80 200 0 0 {name=l24 sig_type=std_logic lab=c1}
C {lab_pin.sym} 120 170 2 0 {name=l25 sig_type=std_logic lab=bp}
C {lab_pin.sym} 120 200 2 0 {name=l26 sig_type=std_logic lab=vdd}
T {S1: ap to bp on c1} 40 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -300 0 0 {name=MN2
l=0.3u
w=3u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 520 -330 2 0 {name=l27 sig_type=std_logic lab=an}
C {lab_pin.sym} 480 -300 0 0 {name=l28 sig_type=std_logic lab=c1}
C {lab_pin.sym} 520 -270 2 0 {name=l29 sig_type=std_logic lab=bn}
C {lab_pin.sym} 520 -300 2 0 {name=l30 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -150 0 0 {name=MP2
l=0.3u
w=6u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 520 -120 2 0 {name=l31 sig_type=std_logic lab=bn}
C {lab_pin.sym} 480 -150 0 0 {name=l32 sig_type=std_logic lab=c1_n}
C {lab_pin.sym} 520 -180 2 0 {name=l33 sig_type=std_logic lab=an}
C {lab_pin.sym} 520 -150 2 0 {name=l34 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 50 0 0 {name=MND2
l=0.3u
w=1.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 520 20 2 0 {name=l35 sig_type=std_logic lab=bn}
C {lab_pin.sym} 480 50 0 0 {name=l36 sig_type=std_logic lab=c1_n}
C {lab_pin.sym} 520 80 2 0 {name=l37 sig_type=std_logic lab=bn}
C {lab_pin.sym} 520 50 2 0 {name=l38 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 200 0 0 {name=MPD2
l=0.3u
w=3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 520 230 2 0 {name=l39 sig_type=std_logic lab=bn}
C {lab_pin.sym} 480 200 0 0 {name=l40 sig_type=std_logic lab=c1}
C {lab_pin.sym} 520 170 2 0 {name=l41 sig_type=std_logic lab=bn}
C {lab_pin.sym} 520 200 2 0 {name=l42 sig_type=std_logic lab=vdd}
T {S2: an to bn on c1} 440 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -300 0 0 {name=MN3
l=0.3u
w=3u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 920 -330 2 0 {name=l43 sig_type=std_logic lab=ap}
C {lab_pin.sym} 880 -300 0 0 {name=l44 sig_type=std_logic lab=c2}
C {lab_pin.sym} 920 -270 2 0 {name=l45 sig_type=std_logic lab=bn}
C {lab_pin.sym} 920 -300 2 0 {name=l46 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -150 0 0 {name=MP3
l=0.3u
w=6u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 920 -120 2 0 {name=l47 sig_type=std_logic lab=bn}
C {lab_pin.sym} 880 -150 0 0 {name=l48 sig_type=std_logic lab=c2_n}
C {lab_pin.sym} 920 -180 2 0 {name=l49 sig_type=std_logic lab=ap}
C {lab_pin.sym} 920 -150 2 0 {name=l50 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 50 0 0 {name=MND3
l=0.3u
w=1.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 920 20 2 0 {name=l51 sig_type=std_logic lab=bn}
C {lab_pin.sym} 880 50 0 0 {name=l52 sig_type=std_logic lab=c2_n}
C {lab_pin.sym} 920 80 2 0 {name=l53 sig_type=std_logic lab=bn}
C {lab_pin.sym} 920 50 2 0 {name=l54 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 200 0 0 {name=MPD3
l=0.3u
w=3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 920 230 2 0 {name=l55 sig_type=std_logic lab=bn}
C {lab_pin.sym} 880 200 0 0 {name=l56 sig_type=std_logic lab=c2}
C {lab_pin.sym} 920 170 2 0 {name=l57 sig_type=std_logic lab=bn}
C {lab_pin.sym} 920 200 2 0 {name=l58 sig_type=std_logic lab=vdd}
T {S3: ap to bn on c2} 840 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 -300 0 0 {name=MN4
l=0.3u
w=3u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1320 -330 2 0 {name=l59 sig_type=std_logic lab=an}
C {lab_pin.sym} 1280 -300 0 0 {name=l60 sig_type=std_logic lab=c2}
C {lab_pin.sym} 1320 -270 2 0 {name=l61 sig_type=std_logic lab=bp}
C {lab_pin.sym} 1320 -300 2 0 {name=l62 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -150 0 0 {name=MP4
l=0.3u
w=6u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 1320 -120 2 0 {name=l63 sig_type=std_logic lab=bp}
C {lab_pin.sym} 1280 -150 0 0 {name=l64 sig_type=std_logic lab=c2_n}
C {lab_pin.sym} 1320 -180 2 0 {name=l65 sig_type=std_logic lab=an}
C {lab_pin.sym} 1320 -150 2 0 {name=l66 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 50 0 0 {name=MND4
l=0.3u
w=1.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1320 20 2 0 {name=l67 sig_type=std_logic lab=bp}
C {lab_pin.sym} 1280 50 0 0 {name=l68 sig_type=std_logic lab=c2_n}
C {lab_pin.sym} 1320 80 2 0 {name=l69 sig_type=std_logic lab=bp}
C {lab_pin.sym} 1320 50 2 0 {name=l70 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 200 0 0 {name=MPD4
l=0.3u
w=3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 1320 230 2 0 {name=l71 sig_type=std_logic lab=bp}
C {lab_pin.sym} 1280 200 0 0 {name=l72 sig_type=std_logic lab=c2}
C {lab_pin.sym} 1320 170 2 0 {name=l73 sig_type=std_logic lab=bp}
C {lab_pin.sym} 1320 200 2 0 {name=l74 sig_type=std_logic lab=vdd}
T {S4: an to bp on c2} 1240 -420 0 0 0.2 0.2 {}
T {L 0.3u: lower VT than minimum L. Ron 4.15k worst at slow_cold over 0.25 to 0.85 V against 5k (CH_in) and 20k} 100 -520 0 0 0.25 0.25 {}
T {Width for CH_in at 5k with 17% margin, no wider: its channel charge is injected at every edge} 100 -490 0 0 0.25 0.25 {}
T {Half-size dummies on the b side (Cin, Cfb, Chp side) gated by the opposite phase} 100 300 0 0 0.25 0.25 {}
T {absorb the channel charge released there when the switch opens} 100 330 0 0 0.25 0.25 {}
T {Ron 4.15k at slow_cold against 5k for CH_in} 160 -330 0 0 0.15 0.15 {}
T {twice the NMOS, weaker at mid-rail} 160 -180 0 0 0.15 0.15 {}
T {dummy, one finger of MN1} 160 20 0 0 0.15 0.15 {}
T {dummy, one finger of MP1} 160 170 0 0 0.15 0.15 {}
T {Ron 4.15k at slow_cold against 5k for CH_in} 560 -330 0 0 0.15 0.15 {}
T {twice the NMOS, weaker at mid-rail} 560 -180 0 0 0.15 0.15 {}
T {dummy, one finger of MN2} 560 20 0 0 0.15 0.15 {}
T {dummy, one finger of MP2} 560 170 0 0 0.15 0.15 {}
T {Ron 4.15k at slow_cold against 5k for CH_in} 960 -330 0 0 0.15 0.15 {}
T {twice the NMOS, weaker at mid-rail} 960 -180 0 0 0.15 0.15 {}
T {dummy, one finger of MN3} 960 20 0 0 0.15 0.15 {}
T {dummy, one finger of MP3} 960 170 0 0 0.15 0.15 {}
T {Ron 4.15k at slow_cold against 5k for CH_in} 1360 -330 0 0 0.15 0.15 {}
T {twice the NMOS, weaker at mid-rail} 1360 -180 0 0 0.15 0.15 {}
T {dummy, one finger of MN4} 1360 20 0 0 0.15 0.15 {}
T {dummy, one finger of MP4} 1360 170 0 0 0.15 0.15 {}
