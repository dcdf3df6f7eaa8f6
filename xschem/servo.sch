v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 40 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 80 0 0 {name=p3 lab=rst}
C {ipin.sym} -400 120 0 0 {name=p4 lab=outp}
C {ipin.sym} -400 160 0 0 {name=p5 lab=outn}
C {opin.sym} -400 200 0 0 {name=p6 lab=hpp}
C {opin.sym} -400 240 0 0 {name=p7 lab=hpn}
C {ipin.sym} -400 280 0 0 {name=p8 lab=vcm_out}
C {ipin.sym} -400 320 0 0 {name=p10 lab=vmid}
C {iopin.sym} -400 360 0 0 {name=p9 lab=ib}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPB l=10u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 sig_type=std_logic lab=ib}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=ib}
C {lab_pin.sym} 20 -30 0 0 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vdd}
T {ib master, 0.1 uA from the bias block} 40 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 0 0 0 {name=MPNB l=10u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 30 0 0 {name=l5 sig_type=std_logic lab=nb}
C {lab_pin.sym} 340 0 0 0 {name=l6 sig_type=std_logic lab=ib}
C {lab_pin.sym} 380 -30 0 0 {name=l7 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 380 0 0 0 {name=l8 sig_type=std_logic lab=vdd}
T {1:2, 50 nA into the NMOS master} 400 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 0 0 0 {name=MNB l=10u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 -30 0 0 {name=l9 sig_type=std_logic lab=nb}
C {lab_pin.sym} 700 0 0 0 {name=l10 sig_type=std_logic lab=nb}
C {lab_pin.sym} 740 30 0 0 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 740 0 0 0 {name=l12 sig_type=std_logic lab=vss}
T {NMOS master 50 nA, 5 um unit finger at L 10 to keep DIBL out of the ratios; also the class-AB sink master} 760 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 0 0 0 {name=MNT l=10u w=140u ng=28 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 -30 0 0 {name=l13 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1060 0 0 0 {name=l14 sig_type=std_logic lab=nb}
C {lab_pin.sym} 1100 30 0 0 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1100 0 0 0 {name=l16 sig_type=std_logic lab=vss}
T {tail sink, 28 units, near 1.6 uA; the first-stage CM loop returns 0.05 to 0.1 uA of it} 1120 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 0 0 0 {name=MVD l=10u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 -30 0 0 {name=l17 sig_type=std_logic lab=vbl}
C {lab_pin.sym} 1420 0 0 0 {name=l18 sig_type=std_logic lab=nb}
C {lab_pin.sym} 1460 30 0 0 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1460 0 0 0 {name=l20 sig_type=std_logic lab=vss}
T {load gate: 55 nA down against 6/5 of the xa/xb sense current, which centres the first-stage CM loop; 27 nA slewed the loads' 120 pF of gate in over 3 ms} 1480 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 0 0 0 {name=MCT l=10u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 0 {name=l21 sig_type=std_logic lab=ct}
C {lab_pin.sym} 1780 0 0 0 {name=l22 sig_type=std_logic lab=nb}
C {lab_pin.sym} 1820 30 0 0 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 0 0 0 {name=l24 sig_type=std_logic lab=vss}
T {output CMFB tail 55 nA} 1840 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2160 0 0 0 {name=MKT l=10u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2180 -30 0 0 {name=l25 sig_type=std_logic lab=kt}
C {lab_pin.sym} 2140 0 0 0 {name=l26 sig_type=std_logic lab=nb}
C {lab_pin.sym} 2180 30 0 0 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2180 0 0 0 {name=l28 sig_type=std_logic lab=vss}
T {first-stage CM sense tail 55 nA} 2200 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2520 0 0 0 {name=MPSp l=30u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2540 30 0 0 {name=l29 sig_type=std_logic lab=l1p}
C {lab_pin.sym} 2500 0 0 0 {name=l30 sig_type=std_logic lab=ib}
C {lab_pin.sym} 2540 -30 0 0 {name=l31 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2540 0 0 0 {name=l32 sig_type=std_logic lab=vdd}
T {2 nA, 1:50 of the ib master: follower plus diode} 2560 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 260 0 0 {name=MSFp l=5u w=60u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 290 0 0 {name=l33 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 260 0 0 {name=l34 sig_type=std_logic lab=outp}
C {lab_pin.sym} 20 230 0 0 {name=l35 sig_type=std_logic lab=l1p}
C {lab_pin.sym} 20 260 0 0 {name=l36 sig_type=std_logic lab=vdd}
T {W/L 12 at 1 nA, lifts the integrating node about 0.2 V for the hv pair} 40 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 360 260 0 0 {name=MDGp l=5u w=96u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 380 290 0 0 {name=l37 sig_type=std_logic lab=gp}
C {lab_pin.sym} 340 260 0 0 {name=l38 sig_type=std_logic lab=gp}
C {lab_pin.sym} 380 230 0 0 {name=l39 sig_type=std_logic lab=l1p}
C {lab_pin.sym} 380 260 0 0 {name=l40 sig_type=std_logic lab=vdd}
T {hv replica diode at 1 nA, W/L 19 against the chain's 6 x L 40 sets about 4 pS for f_HP 0.25 Hz} 400 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 260 0 0 {name=MNSp l=40u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 230 0 0 {name=l41 sig_type=std_logic lab=gp}
C {lab_pin.sym} 700 260 0 0 {name=l42 sig_type=std_logic lab=rsd}
C {lab_pin.sym} 740 290 0 0 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 740 260 0 0 {name=l44 sig_type=std_logic lab=vss}
T {1 nA sink} 760 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 260 0 0 {name=MPSn l=30u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 290 0 0 {name=l45 sig_type=std_logic lab=l1n}
C {lab_pin.sym} 1060 260 0 0 {name=l46 sig_type=std_logic lab=ib}
C {lab_pin.sym} 1100 230 0 0 {name=l47 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1100 260 0 0 {name=l48 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 260 0 0 {name=MSFn l=5u w=60u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 290 0 0 {name=l49 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 260 0 0 {name=l50 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1460 230 0 0 {name=l51 sig_type=std_logic lab=l1n}
C {lab_pin.sym} 1460 260 0 0 {name=l52 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 260 0 0 {name=MDGn l=5u w=96u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 290 0 0 {name=l53 sig_type=std_logic lab=gn}
C {lab_pin.sym} 1780 260 0 0 {name=l54 sig_type=std_logic lab=gn}
C {lab_pin.sym} 1820 230 0 0 {name=l55 sig_type=std_logic lab=l1n}
C {lab_pin.sym} 1820 260 0 0 {name=l56 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2160 260 0 0 {name=MNSn l=40u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2180 230 0 0 {name=l57 sig_type=std_logic lab=gn}
C {lab_pin.sym} 2140 260 0 0 {name=l58 sig_type=std_logic lab=rsd}
C {lab_pin.sym} 2180 290 0 0 {name=l59 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2180 260 0 0 {name=l60 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2520 260 0 0 {name=MPSr l=30u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2540 290 0 0 {name=l61 sig_type=std_logic lab=l1r}
C {lab_pin.sym} 2500 260 0 0 {name=l62 sig_type=std_logic lab=ib}
C {lab_pin.sym} 2540 230 0 0 {name=l63 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2540 260 0 0 {name=l64 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 520 0 0 {name=MSFr l=5u w=60u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 550 0 0 {name=l65 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 520 0 0 {name=l66 sig_type=std_logic lab=vcm_out}
C {lab_pin.sym} 20 490 0 0 {name=l67 sig_type=std_logic lab=l1r}
C {lab_pin.sym} 20 520 0 0 {name=l68 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 360 520 0 0 {name=MDGr l=5u w=96u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 380 550 0 0 {name=l69 sig_type=std_logic lab=gr}
C {lab_pin.sym} 340 520 0 0 {name=l70 sig_type=std_logic lab=gr}
C {lab_pin.sym} 380 490 0 0 {name=l71 sig_type=std_logic lab=l1r}
C {lab_pin.sym} 380 520 0 0 {name=l72 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 520 0 0 {name=MNSr l=40u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 490 0 0 {name=l73 sig_type=std_logic lab=gr}
C {lab_pin.sym} 700 520 0 0 {name=l74 sig_type=std_logic lab=rsd}
C {lab_pin.sym} 740 550 0 0 {name=l75 sig_type=std_logic lab=vss}
C {lab_pin.sym} 740 520 0 0 {name=l76 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 520 0 0 {name=MPRS l=30u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 550 0 0 {name=l77 sig_type=std_logic lab=rsd}
C {lab_pin.sym} 1060 520 0 0 {name=l78 sig_type=std_logic lab=ib}
C {lab_pin.sym} 1100 490 0 0 {name=l79 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1100 520 0 0 {name=l80 sig_type=std_logic lab=vdd}
T {1 nA, 1:100 of the ib master} 1120 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 520 0 0 {name=MNRD l=40u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 490 0 0 {name=l81 sig_type=std_logic lab=rsd}
C {lab_pin.sym} 1420 520 0 0 {name=l82 sig_type=std_logic lab=rsd}
C {lab_pin.sym} 1460 550 0 0 {name=l83 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1460 520 0 0 {name=l84 sig_type=std_logic lab=vss}
T {sink master, long L keeps it saturated at fast_hot} 1480 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 520 0 0 {name=MRAp0 l=40u w=0.15u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 550 0 0 {name=l85 sig_type=std_logic lab=prap1}
C {lab_pin.sym} 1780 520 0 0 {name=l86 sig_type=std_logic lab=gp}
C {lab_pin.sym} 1820 490 0 0 {name=l87 sig_type=std_logic lab=l1p}
C {lab_pin.sym} 1820 520 0 0 {name=l88 sig_type=std_logic lab=vdd}
T {input half: hv, no gate leakage; 6 x L 40 against the W/L 12 diode, saturates near 0.3 pA} 1840 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2160 520 0 0 {name=MRAp1 l=40u w=0.15u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2180 550 0 0 {name=l89 sig_type=std_logic lab=prap2}
C {lab_pin.sym} 2140 520 0 0 {name=l90 sig_type=std_logic lab=gp}
C {lab_pin.sym} 2180 490 0 0 {name=l91 sig_type=std_logic lab=prap1}
C {lab_pin.sym} 2180 520 0 0 {name=l92 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 2520 520 0 0 {name=MRAp2 l=40u w=0.15u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2540 550 0 0 {name=l93 sig_type=std_logic lab=prap3}
C {lab_pin.sym} 2500 520 0 0 {name=l94 sig_type=std_logic lab=gp}
C {lab_pin.sym} 2540 490 0 0 {name=l95 sig_type=std_logic lab=prap2}
C {lab_pin.sym} 2540 520 0 0 {name=l96 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 780 0 0 {name=MRAp3 l=40u w=0.15u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 810 0 0 {name=l97 sig_type=std_logic lab=prap4}
C {lab_pin.sym} -20 780 0 0 {name=l98 sig_type=std_logic lab=gp}
C {lab_pin.sym} 20 750 0 0 {name=l99 sig_type=std_logic lab=prap3}
C {lab_pin.sym} 20 780 0 0 {name=l100 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 360 780 0 0 {name=MRAp4 l=40u w=0.15u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 380 810 0 0 {name=l101 sig_type=std_logic lab=prap5}
C {lab_pin.sym} 340 780 0 0 {name=l102 sig_type=std_logic lab=gp}
C {lab_pin.sym} 380 750 0 0 {name=l103 sig_type=std_logic lab=prap4}
C {lab_pin.sym} 380 780 0 0 {name=l104 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 780 0 0 {name=MRAp5 l=40u w=0.15u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 740 810 0 0 {name=l105 sig_type=std_logic lab=midp}
C {lab_pin.sym} 700 780 0 0 {name=l106 sig_type=std_logic lab=gp}
C {lab_pin.sym} 740 750 0 0 {name=l107 sig_type=std_logic lab=prap5}
C {lab_pin.sym} 740 780 0 0 {name=l108 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1080 780 0 0 {name=MRBp0 l=40u w=0.15u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 810 0 0 {name=l109 sig_type=std_logic lab=prbp1}
C {lab_pin.sym} 1060 780 0 0 {name=l110 sig_type=std_logic lab=gr}
C {lab_pin.sym} 1100 750 0 0 {name=l111 sig_type=std_logic lab=midp}
C {lab_pin.sym} 1100 780 0 0 {name=l112 sig_type=std_logic lab=vdd}
T {node half: referred to the reference follower; 6 pS with the input half} 1120 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1440 780 0 0 {name=MRBp1 l=40u w=0.15u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 810 0 0 {name=l113 sig_type=std_logic lab=prbp2}
C {lab_pin.sym} 1420 780 0 0 {name=l114 sig_type=std_logic lab=gr}
C {lab_pin.sym} 1460 750 0 0 {name=l115 sig_type=std_logic lab=prbp1}
C {lab_pin.sym} 1460 780 0 0 {name=l116 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 780 0 0 {name=MRBp2 l=40u w=0.15u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 810 0 0 {name=l117 sig_type=std_logic lab=prbp3}
C {lab_pin.sym} 1780 780 0 0 {name=l118 sig_type=std_logic lab=gr}
C {lab_pin.sym} 1820 750 0 0 {name=l119 sig_type=std_logic lab=prbp2}
C {lab_pin.sym} 1820 780 0 0 {name=l120 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 2160 780 0 0 {name=MRBp3 l=40u w=0.15u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2180 810 0 0 {name=l121 sig_type=std_logic lab=prbp4}
C {lab_pin.sym} 2140 780 0 0 {name=l122 sig_type=std_logic lab=gr}
C {lab_pin.sym} 2180 750 0 0 {name=l123 sig_type=std_logic lab=prbp3}
C {lab_pin.sym} 2180 780 0 0 {name=l124 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 2520 780 0 0 {name=MRBp4 l=40u w=0.15u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2540 810 0 0 {name=l125 sig_type=std_logic lab=prbp5}
C {lab_pin.sym} 2500 780 0 0 {name=l126 sig_type=std_logic lab=gr}
C {lab_pin.sym} 2540 750 0 0 {name=l127 sig_type=std_logic lab=prbp4}
C {lab_pin.sym} 2540 780 0 0 {name=l128 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1040 0 0 {name=MRBp5 l=40u w=0.15u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1070 0 0 {name=l129 sig_type=std_logic lab=sump}
C {lab_pin.sym} -20 1040 0 0 {name=l130 sig_type=std_logic lab=gr}
C {lab_pin.sym} 20 1010 0 0 {name=l131 sig_type=std_logic lab=prbp5}
C {lab_pin.sym} 20 1040 0 0 {name=l132 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 360 1040 0 0 {name=MRAn0 l=40u w=0.15u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 380 1070 0 0 {name=l133 sig_type=std_logic lab=pran1}
C {lab_pin.sym} 340 1040 0 0 {name=l134 sig_type=std_logic lab=gn}
C {lab_pin.sym} 380 1010 0 0 {name=l135 sig_type=std_logic lab=l1n}
C {lab_pin.sym} 380 1040 0 0 {name=l136 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 1040 0 0 {name=MRAn1 l=40u w=0.15u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 740 1070 0 0 {name=l137 sig_type=std_logic lab=pran2}
C {lab_pin.sym} 700 1040 0 0 {name=l138 sig_type=std_logic lab=gn}
C {lab_pin.sym} 740 1010 0 0 {name=l139 sig_type=std_logic lab=pran1}
C {lab_pin.sym} 740 1040 0 0 {name=l140 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1080 1040 0 0 {name=MRAn2 l=40u w=0.15u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 1070 0 0 {name=l141 sig_type=std_logic lab=pran3}
C {lab_pin.sym} 1060 1040 0 0 {name=l142 sig_type=std_logic lab=gn}
C {lab_pin.sym} 1100 1010 0 0 {name=l143 sig_type=std_logic lab=pran2}
C {lab_pin.sym} 1100 1040 0 0 {name=l144 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1440 1040 0 0 {name=MRAn3 l=40u w=0.15u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 1070 0 0 {name=l145 sig_type=std_logic lab=pran4}
C {lab_pin.sym} 1420 1040 0 0 {name=l146 sig_type=std_logic lab=gn}
C {lab_pin.sym} 1460 1010 0 0 {name=l147 sig_type=std_logic lab=pran3}
C {lab_pin.sym} 1460 1040 0 0 {name=l148 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 1040 0 0 {name=MRAn4 l=40u w=0.15u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 1070 0 0 {name=l149 sig_type=std_logic lab=pran5}
C {lab_pin.sym} 1780 1040 0 0 {name=l150 sig_type=std_logic lab=gn}
C {lab_pin.sym} 1820 1010 0 0 {name=l151 sig_type=std_logic lab=pran4}
C {lab_pin.sym} 1820 1040 0 0 {name=l152 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 2160 1040 0 0 {name=MRAn5 l=40u w=0.15u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2180 1070 0 0 {name=l153 sig_type=std_logic lab=midn}
C {lab_pin.sym} 2140 1040 0 0 {name=l154 sig_type=std_logic lab=gn}
C {lab_pin.sym} 2180 1010 0 0 {name=l155 sig_type=std_logic lab=pran5}
C {lab_pin.sym} 2180 1040 0 0 {name=l156 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 2520 1040 0 0 {name=MRBn0 l=40u w=0.15u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2540 1070 0 0 {name=l157 sig_type=std_logic lab=prbn1}
C {lab_pin.sym} 2500 1040 0 0 {name=l158 sig_type=std_logic lab=gr}
C {lab_pin.sym} 2540 1010 0 0 {name=l159 sig_type=std_logic lab=midn}
C {lab_pin.sym} 2540 1040 0 0 {name=l160 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1300 0 0 {name=MRBn1 l=40u w=0.15u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1330 0 0 {name=l161 sig_type=std_logic lab=prbn2}
C {lab_pin.sym} -20 1300 0 0 {name=l162 sig_type=std_logic lab=gr}
C {lab_pin.sym} 20 1270 0 0 {name=l163 sig_type=std_logic lab=prbn1}
C {lab_pin.sym} 20 1300 0 0 {name=l164 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 360 1300 0 0 {name=MRBn2 l=40u w=0.15u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 380 1330 0 0 {name=l165 sig_type=std_logic lab=prbn3}
C {lab_pin.sym} 340 1300 0 0 {name=l166 sig_type=std_logic lab=gr}
C {lab_pin.sym} 380 1270 0 0 {name=l167 sig_type=std_logic lab=prbn2}
C {lab_pin.sym} 380 1300 0 0 {name=l168 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 1300 0 0 {name=MRBn3 l=40u w=0.15u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 740 1330 0 0 {name=l169 sig_type=std_logic lab=prbn4}
C {lab_pin.sym} 700 1300 0 0 {name=l170 sig_type=std_logic lab=gr}
C {lab_pin.sym} 740 1270 0 0 {name=l171 sig_type=std_logic lab=prbn3}
C {lab_pin.sym} 740 1300 0 0 {name=l172 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1080 1300 0 0 {name=MRBn4 l=40u w=0.15u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 1330 0 0 {name=l173 sig_type=std_logic lab=prbn5}
C {lab_pin.sym} 1060 1300 0 0 {name=l174 sig_type=std_logic lab=gr}
C {lab_pin.sym} 1100 1270 0 0 {name=l175 sig_type=std_logic lab=prbn4}
C {lab_pin.sym} 1100 1300 0 0 {name=l176 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1440 1300 0 0 {name=MRBn5 l=40u w=0.15u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 1330 0 0 {name=l177 sig_type=std_logic lab=sumn}
C {lab_pin.sym} 1420 1300 0 0 {name=l178 sig_type=std_logic lab=gr}
C {lab_pin.sym} 1460 1270 0 0 {name=l179 sig_type=std_logic lab=prbn5}
C {lab_pin.sym} 1460 1300 0 0 {name=l180 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 1300 0 0 {name=M1P l=20u w=1000u ng=50 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 1270 0 0 {name=l181 sig_type=std_logic lab=xa}
C {lab_pin.sym} 1780 1300 0 0 {name=l182 sig_type=std_logic lab=sump}
C {lab_pin.sym} 1820 1330 0 0 {name=l183 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1820 1300 0 0 {name=l184 sig_type=std_logic lab=vss}
T {hv oxide on the integrating node; 20000 um2 each because its flicker reaches hpp - hpn at unity gain} 1840 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2160 1300 0 0 {name=M1N l=20u w=1000u ng=50 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2180 1270 0 0 {name=l185 sig_type=std_logic lab=xb}
C {lab_pin.sym} 2140 1300 0 0 {name=l186 sig_type=std_logic lab=sumn}
C {lab_pin.sym} 2180 1330 0 0 {name=l187 sig_type=std_logic lab=tail}
C {lab_pin.sym} 2180 1300 0 0 {name=l188 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 2520 1300 0 0 {name=M2xa l=160u w=160u ng=15 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2540 1330 0 0 {name=l189 sig_type=std_logic lab=xa}
C {lab_pin.sym} 2500 1300 0 0 {name=l190 sig_type=std_logic lab=vbl}
C {lab_pin.sym} 2540 1270 0 0 {name=l191 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2540 1300 0 0 {name=l192 sig_type=std_logic lab=vdd}
T {hv load, no gate current; its flicker current scales as 1/L, so L 160; W/L 1 keeps it saturated from slow_cold to fast_hot} 2560 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1560 0 0 {name=M2xb l=160u w=160u ng=15 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1590 0 0 {name=l193 sig_type=std_logic lab=xb}
C {lab_pin.sym} -20 1560 0 0 {name=l194 sig_type=std_logic lab=vbl}
C {lab_pin.sym} 20 1530 0 0 {name=l195 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 1560 0 0 {name=l196 sig_type=std_logic lab=vdd}
C {sg13g2_pr/rppd.sym} 360 1560 0 0 {name=RZA w=0.5e-6 l=720e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 360 1530 0 0 {name=l197 sig_type=std_logic lab=xa}
C {lab_pin.sym} 360 1590 0 0 {name=l198 sig_type=std_logic lab=za}
T {lead-lag: 370 kohm a side sets the first-stage gain near 8 above the zero, which keeps the class-AB stage stable at peak current} 400 1600 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 720 1560 0 0 {name=RZB w=0.5e-6 l=720e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 720 1530 0 0 {name=l199 sig_type=std_logic lab=xb}
C {lab_pin.sym} 720 1590 0 0 {name=l200 sig_type=std_logic lab=zb}
C {sg13g2_pr/cap_cmim.sym} 1080 1560 0 0 {name=CZ1 model=cap_cmim w=42.5e-6 l=42.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1080 1530 0 0 {name=l201 sig_type=std_logic lab=za}
C {lab_pin.sym} 1080 1590 0 0 {name=l202 sig_type=std_logic lab=zb}
T {2 x 2.7 pF floating, opposite plates, zero near 40 kHz; below it the first-stage gain is 1000 or more} 1120 1600 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1440 1560 0 0 {name=CZ2 model=cap_cmim w=42.5e-6 l=42.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1440 1530 0 0 {name=l203 sig_type=std_logic lab=zb}
C {lab_pin.sym} 1440 1590 0 0 {name=l204 sig_type=std_logic lab=za}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1560 0 0 {name=MRS l=10u w=2.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 1530 0 0 {name=l205 sig_type=std_logic lab=vrp}
C {lab_pin.sym} 1780 1560 0 0 {name=l206 sig_type=std_logic lab=nb}
C {lab_pin.sym} 1820 1590 0 0 {name=l207 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 1560 0 0 {name=l208 sig_type=std_logic lab=vss}
T {25 nA into the replica} 1840 1600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2160 1560 0 0 {name=MRP l=2u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2180 1590 0 0 {name=l209 sig_type=std_logic lab=vrp}
C {lab_pin.sym} 2140 1560 0 0 {name=l210 sig_type=std_logic lab=vrp}
C {lab_pin.sym} 2180 1530 0 0 {name=l211 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2180 1560 0 0 {name=l212 sig_type=std_logic lab=vdd}
T {replica of the output PMOS at 1:4; its gate is the xa/xb CM target, so the PMOS idles near 0.1 uA} 2200 1600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2520 1560 0 0 {name=MKA l=2u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2540 1530 0 0 {name=l213 sig_type=std_logic lab=ke}
C {lab_pin.sym} 2500 1560 0 0 {name=l214 sig_type=std_logic lab=xa}
C {lab_pin.sym} 2540 1590 0 0 {name=l215 sig_type=std_logic lab=kt}
C {lab_pin.sym} 2540 1560 0 0 {name=l216 sig_type=std_logic lab=vss}
T {CM sense, xa and xb against the replica} 2560 1600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1820 0 0 {name=MKB l=2u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1790 0 0 {name=l217 sig_type=std_logic lab=ke}
C {lab_pin.sym} -20 1820 0 0 {name=l218 sig_type=std_logic lab=xb}
C {lab_pin.sym} 20 1850 0 0 {name=l219 sig_type=std_logic lab=kt}
C {lab_pin.sym} 20 1820 0 0 {name=l220 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 1820 0 0 {name=MKE l=2u w=5u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 1850 0 0 {name=l221 sig_type=std_logic lab=ke}
C {lab_pin.sym} 340 1820 0 0 {name=l222 sig_type=std_logic lab=ke}
C {lab_pin.sym} 380 1790 0 0 {name=l223 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 380 1820 0 0 {name=l224 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 1820 0 0 {name=MKY l=2u w=6u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 1850 0 0 {name=l225 sig_type=std_logic lab=vbl}
C {lab_pin.sym} 700 1820 0 0 {name=l226 sig_type=std_logic lab=ke}
C {lab_pin.sym} 740 1790 0 0 {name=l227 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 740 1820 0 0 {name=l228 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 1820 0 0 {name=MKR l=2u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 1790 0 0 {name=l229 sig_type=std_logic lab=kd}
C {lab_pin.sym} 1060 1820 0 0 {name=l230 sig_type=std_logic lab=vrp}
C {lab_pin.sym} 1100 1850 0 0 {name=l231 sig_type=std_logic lab=kt}
C {lab_pin.sym} 1100 1820 0 0 {name=l232 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 1820 0 0 {name=MKD l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 1850 0 0 {name=l233 sig_type=std_logic lab=kd}
C {lab_pin.sym} 1420 1820 0 0 {name=l234 sig_type=std_logic lab=kd}
C {lab_pin.sym} 1460 1790 0 0 {name=l235 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1460 1820 0 0 {name=l236 sig_type=std_logic lab=vdd}
T {1:8, returns about 0.1 uA to the tail, so the pair takes the rest} 1480 1860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1820 0 0 {name=MKI l=2u w=8u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 1850 0 0 {name=l237 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1780 1820 0 0 {name=l238 sig_type=std_logic lab=kd}
C {lab_pin.sym} 1820 1790 0 0 {name=l239 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1820 1820 0 0 {name=l240 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2160 1820 0 0 {name=MOPhpp l=2u w=4u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2180 1850 0 0 {name=l241 sig_type=std_logic lab=cresp}
C {lab_pin.sym} 2140 1820 0 0 {name=l242 sig_type=std_logic lab=xb}
C {lab_pin.sym} 2180 1790 0 0 {name=l243 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2180 1820 0 0 {name=l244 sig_type=std_logic lab=vdd}
T {W/L 2: idles 0.1 uA with its gate low enough to keep the loads saturated, over 4 uA when the gate falls} 2200 1860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2520 1820 0 0 {name=MONhpp l=4u w=4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2540 1790 0 0 {name=l245 sig_type=std_logic lab=cresp}
C {lab_pin.sym} 2500 1820 0 0 {name=l246 sig_type=std_logic lab=wb}
C {lab_pin.sym} 2540 1850 0 0 {name=l247 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2540 1820 0 0 {name=l248 sig_type=std_logic lab=vss}
T {sink mirrors the opposite PMOS near 1:1, so a push on one output is a pull on the other} 2560 1860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2080 0 0 {name=MOPhpn l=2u w=4u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2110 0 0 {name=l249 sig_type=std_logic lab=cresn}
C {lab_pin.sym} -20 2080 0 0 {name=l250 sig_type=std_logic lab=xa}
C {lab_pin.sym} 20 2050 0 0 {name=l251 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 2080 0 0 {name=l252 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 2080 0 0 {name=MONhpn l=4u w=4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 2050 0 0 {name=l253 sig_type=std_logic lab=cresn}
C {lab_pin.sym} 340 2080 0 0 {name=l254 sig_type=std_logic lab=wa}
C {lab_pin.sym} 380 2110 0 0 {name=l255 sig_type=std_logic lab=vss}
C {lab_pin.sym} 380 2080 0 0 {name=l256 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 2080 0 0 {name=MPIwb l=2u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 2110 0 0 {name=l257 sig_type=std_logic lab=wb}
C {lab_pin.sym} 700 2080 0 0 {name=l258 sig_type=std_logic lab=xa}
C {lab_pin.sym} 740 2050 0 0 {name=l259 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 740 2080 0 0 {name=l260 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 2080 0 0 {name=MNDwb l=4u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 2050 0 0 {name=l261 sig_type=std_logic lab=wb}
C {lab_pin.sym} 1060 2080 0 0 {name=l262 sig_type=std_logic lab=wb}
C {lab_pin.sym} 1100 2110 0 0 {name=l263 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1100 2080 0 0 {name=l264 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 2080 0 0 {name=MCIwb l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 2110 0 0 {name=l265 sig_type=std_logic lab=wb}
C {lab_pin.sym} 1420 2080 0 0 {name=l266 sig_type=std_logic lab=cd}
C {lab_pin.sym} 1460 2050 0 0 {name=l267 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1460 2080 0 0 {name=l268 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 2080 0 0 {name=MCSwb l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 2050 0 0 {name=l269 sig_type=std_logic lab=wb}
C {lab_pin.sym} 1780 2080 0 0 {name=l270 sig_type=std_logic lab=cg}
C {lab_pin.sym} 1820 2110 0 0 {name=l271 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 2080 0 0 {name=l272 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2160 2080 0 0 {name=MPIwa l=2u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2180 2110 0 0 {name=l273 sig_type=std_logic lab=wa}
C {lab_pin.sym} 2140 2080 0 0 {name=l274 sig_type=std_logic lab=xb}
C {lab_pin.sym} 2180 2050 0 0 {name=l275 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2180 2080 0 0 {name=l276 sig_type=std_logic lab=vdd}
T {1:4 copy of the PMOS on the same gate} 2200 2120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2520 2080 0 0 {name=MNDwa l=4u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2540 2050 0 0 {name=l277 sig_type=std_logic lab=wa}
C {lab_pin.sym} 2500 2080 0 0 {name=l278 sig_type=std_logic lab=wa}
C {lab_pin.sym} 2540 2110 0 0 {name=l279 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2540 2080 0 0 {name=l280 sig_type=std_logic lab=vss}
T {1:4 to the sink} 2560 2120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2340 0 0 {name=MCIwa l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2370 0 0 {name=l281 sig_type=std_logic lab=wa}
C {lab_pin.sym} -20 2340 0 0 {name=l282 sig_type=std_logic lab=cd}
C {lab_pin.sym} 20 2310 0 0 {name=l283 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 2340 0 0 {name=l284 sig_type=std_logic lab=vdd}
T {CM correction: MC1 copy in, MC2 copy out, zero at balance} 40 2380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 2340 0 0 {name=MCSwa l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 2310 0 0 {name=l285 sig_type=std_logic lab=wa}
C {lab_pin.sym} 340 2340 0 0 {name=l286 sig_type=std_logic lab=cg}
C {lab_pin.sym} 380 2370 0 0 {name=l287 sig_type=std_logic lab=vss}
C {lab_pin.sym} 380 2340 0 0 {name=l288 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 720 2340 0 0 {name=CShpp model=cap_cmim w=12.9e-6 l=12.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 720 2310 0 0 {name=l289 sig_type=std_logic lab=cresp}
C {lab_pin.sym} 720 2370 0 0 {name=l290 sig_type=std_logic lab=cms}
T {0.25 pF sense} 760 2380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 2340 0 0 {name=MSAhpp l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 2370 0 0 {name=l291 sig_type=std_logic lab=cxp}
C {lab_pin.sym} 1060 2340 0 0 {name=l292 sig_type=std_logic lab=cxp}
C {lab_pin.sym} 1100 2310 0 0 {name=l293 sig_type=std_logic lab=cresp}
C {lab_pin.sym} 1100 2340 0 0 {name=l294 sig_type=std_logic lab=cresp}
T {back-to-back diodes, 2.5e8 to 2.5e10 ohm, W 2 um so that the larger pair's gate current drops no more than a millivolt across them at slow_cold} 1120 2380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 2340 0 0 {name=MSBhpp l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 2370 0 0 {name=l295 sig_type=std_logic lab=cxp}
C {lab_pin.sym} 1420 2340 0 0 {name=l296 sig_type=std_logic lab=cxp}
C {lab_pin.sym} 1460 2310 0 0 {name=l297 sig_type=std_logic lab=cms}
C {lab_pin.sym} 1460 2340 0 0 {name=l298 sig_type=std_logic lab=cms}
C {sg13g2_pr/cap_cmim.sym} 1800 2340 0 0 {name=CShpn model=cap_cmim w=12.9e-6 l=12.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1800 2310 0 0 {name=l299 sig_type=std_logic lab=cresn}
C {lab_pin.sym} 1800 2370 0 0 {name=l300 sig_type=std_logic lab=cms}
C {sg13g2_pr/sg13_lv_pmos.sym} 2160 2340 0 0 {name=MSAhpn l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2180 2370 0 0 {name=l301 sig_type=std_logic lab=cxn}
C {lab_pin.sym} 2140 2340 0 0 {name=l302 sig_type=std_logic lab=cxn}
C {lab_pin.sym} 2180 2310 0 0 {name=l303 sig_type=std_logic lab=cresn}
C {lab_pin.sym} 2180 2340 0 0 {name=l304 sig_type=std_logic lab=cresn}
C {sg13g2_pr/sg13_lv_pmos.sym} 2520 2340 0 0 {name=MSBhpn l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2540 2370 0 0 {name=l305 sig_type=std_logic lab=cxn}
C {lab_pin.sym} 2500 2340 0 0 {name=l306 sig_type=std_logic lab=cxn}
C {lab_pin.sym} 2540 2310 0 0 {name=l307 sig_type=std_logic lab=cms}
C {lab_pin.sym} 2540 2340 0 0 {name=l308 sig_type=std_logic lab=cms}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2600 0 0 {name=MC1 l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2570 0 0 {name=l309 sig_type=std_logic lab=cd}
C {lab_pin.sym} -20 2600 0 0 {name=l310 sig_type=std_logic lab=cms}
C {lab_pin.sym} 20 2630 0 0 {name=l311 sig_type=std_logic lab=ct}
C {lab_pin.sym} 20 2600 0 0 {name=l312 sig_type=std_logic lab=vss}
T {output CM pair against vmid; a high CM raises both sink currents. 8 um2 a device keeps its offset near 2 mV sigma} 40 2640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 2600 0 0 {name=MC2 l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 2570 0 0 {name=l313 sig_type=std_logic lab=ce}
C {lab_pin.sym} 340 2600 0 0 {name=l314 sig_type=std_logic lab=vmid}
C {lab_pin.sym} 380 2630 0 0 {name=l315 sig_type=std_logic lab=ct}
C {lab_pin.sym} 380 2600 0 0 {name=l316 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 2600 0 0 {name=MCE l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 2630 0 0 {name=l317 sig_type=std_logic lab=ce}
C {lab_pin.sym} 700 2600 0 0 {name=l318 sig_type=std_logic lab=ce}
C {lab_pin.sym} 740 2570 0 0 {name=l319 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 740 2600 0 0 {name=l320 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 2600 0 0 {name=MCF l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 2630 0 0 {name=l321 sig_type=std_logic lab=cg}
C {lab_pin.sym} 1060 2600 0 0 {name=l322 sig_type=std_logic lab=ce}
C {lab_pin.sym} 1100 2570 0 0 {name=l323 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1100 2600 0 0 {name=l324 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 2600 0 0 {name=MCG l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 2570 0 0 {name=l325 sig_type=std_logic lab=cg}
C {lab_pin.sym} 1420 2600 0 0 {name=l326 sig_type=std_logic lab=cg}
C {lab_pin.sym} 1460 2630 0 0 {name=l327 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1460 2600 0 0 {name=l328 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 2600 0 0 {name=MCD l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 2630 0 0 {name=l329 sig_type=std_logic lab=cd}
C {lab_pin.sym} 1780 2600 0 0 {name=l330 sig_type=std_logic lab=cd}
C {lab_pin.sym} 1820 2570 0 0 {name=l331 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1820 2600 0 0 {name=l332 sig_type=std_logic lab=vdd}
T {1:1 mirrors, L 4} 1840 2640 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2160 2600 0 0 {name=CIP[11:0] model=cap_cmim w=74.5e-6 l=74.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2160 2570 0 0 {name=l333 sig_type=std_logic lab=sump}
C {lab_pin.sym} 2160 2630 0 0 {name=l334 sig_type=std_logic lab=cresp}
T {C_int 12 x 8.3 pF = 100 pF, units under the 75 um MIM limit, top plate on the integrating node} 2200 2640 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2520 2600 0 0 {name=CIN[11:0] model=cap_cmim w=74.5e-6 l=74.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2520 2570 0 0 {name=l335 sig_type=std_logic lab=sumn}
C {lab_pin.sym} 2520 2630 0 0 {name=l336 sig_type=std_logic lab=cresn}
C {sg13g2_pr/cap_cmim.sym} 0 2860 0 0 {name=CRP[10:0] model=cap_cmim w=74.5e-6 l=74.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 2830 0 0 {name=l337 sig_type=std_logic lab=cresp}
C {lab_pin.sym} 0 2890 0 0 {name=l338 sig_type=std_logic lab=vss}
T {Cres 11 x 8.3 pF = 92 pF, still 82 pF at cap_bcs; MIM keeps it flat over the swing and free of gate current} 40 2900 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 360 2860 0 0 {name=CRN[10:0] model=cap_cmim w=74.5e-6 l=74.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 360 2830 0 0 {name=l339 sig_type=std_logic lab=cresn}
C {lab_pin.sym} 360 2890 0 0 {name=l340 sig_type=std_logic lab=vss}
C {capa.sym} 720 2860 0 0 {name=Cwire_sump value=20f m=1}
C {lab_pin.sym} 720 2830 0 0 {name=l341 sig_type=std_logic lab=sump}
C {lab_pin.sym} 720 2890 0 0 {name=l342 sig_type=std_logic lab=vss}
T {wire load estimate, dropped once drawn} 760 2900 0 0 0.2 0.2 {}
T {about 200 um of Metal2 at 0.1 fF/um, C_int top plates to the M1P gate and the T-switch} 760 2930 0 0 0.2 0.2 {}
C {capa.sym} 1080 2860 0 0 {name=Cwire_sumn value=20f m=1}
C {lab_pin.sym} 1080 2830 0 0 {name=l343 sig_type=std_logic lab=sumn}
C {lab_pin.sym} 1080 2890 0 0 {name=l344 sig_type=std_logic lab=vss}
T {wire load estimate, dropped once drawn} 1120 2900 0 0 0.2 0.2 {}
T {about 200 um of Metal2 at 0.1 fF/um, C_int top plates to the M1N gate and the T-switch} 1120 2930 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 2860 0 0 {name=MIP l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 2890 0 0 {name=l345 sig_type=std_logic lab=rstn}
C {lab_pin.sym} 1420 2860 0 0 {name=l346 sig_type=std_logic lab=rst}
C {lab_pin.sym} 1460 2830 0 0 {name=l347 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1460 2860 0 0 {name=l348 sig_type=std_logic lab=vdd}
T {rst inverter} 1480 2900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 2860 0 0 {name=MIN l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 2830 0 0 {name=l349 sig_type=std_logic lab=rstn}
C {lab_pin.sym} 1780 2860 0 0 {name=l350 sig_type=std_logic lab=rst}
C {lab_pin.sym} 1820 2890 0 0 {name=l351 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 2860 0 0 {name=l352 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 2160 2860 0 0 {name=MS1P l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2180 2890 0 0 {name=l353 sig_type=std_logic lab=l1r}
C {lab_pin.sym} 2140 2860 0 0 {name=l354 sig_type=std_logic lab=rstn}
C {lab_pin.sym} 2180 2830 0 0 {name=l355 sig_type=std_logic lab=sump}
C {lab_pin.sym} 2180 2860 0 0 {name=l356 sig_type=std_logic lab=l1r}
T {T-switch, body on the middle node so its junctions see no voltage} 2200 2900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2520 2860 0 0 {name=MS1N l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2540 2890 0 0 {name=l357 sig_type=std_logic lab=l1r}
C {lab_pin.sym} 2500 2860 0 0 {name=l358 sig_type=std_logic lab=rstn}
C {lab_pin.sym} 2540 2830 0 0 {name=l359 sig_type=std_logic lab=sumn}
C {lab_pin.sym} 2540 2860 0 0 {name=l360 sig_type=std_logic lab=l1r}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3120 0 0 {name=MSXP l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 3150 0 0 {name=l361 sig_type=std_logic lab=xa}
C {lab_pin.sym} -20 3120 0 0 {name=l362 sig_type=std_logic lab=rstn}
C {lab_pin.sym} 20 3090 0 0 {name=l363 sig_type=std_logic lab=xb}
C {lab_pin.sym} 20 3120 0 0 {name=l364 sig_type=std_logic lab=vdd}
T {joins the first-stage outputs in reset} 40 3160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 3120 0 0 {name=MSOP l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 3150 0 0 {name=l365 sig_type=std_logic lab=cresp}
C {lab_pin.sym} 340 3120 0 0 {name=l366 sig_type=std_logic lab=rstn}
C {lab_pin.sym} 380 3090 0 0 {name=l367 sig_type=std_logic lab=cresn}
C {lab_pin.sym} 380 3120 0 0 {name=l368 sig_type=std_logic lab=vdd}
T {output short in reset, 100 k at slow_cold} 400 3160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 3120 0 0 {name=MSON l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 3090 0 0 {name=l369 sig_type=std_logic lab=cresp}
C {lab_pin.sym} 700 3120 0 0 {name=l370 sig_type=std_logic lab=rst}
C {lab_pin.sym} 740 3150 0 0 {name=l371 sig_type=std_logic lab=cresn}
C {lab_pin.sym} 740 3120 0 0 {name=l372 sig_type=std_logic lab=vss}
C {capa.sym} 1080 3120 0 0 {name=Cwire_xa value=40f m=1}
C {lab_pin.sym} 1080 3090 0 0 {name=l373 sig_type=std_logic lab=xa}
C {lab_pin.sym} 1080 3150 0 0 {name=l374 sig_type=std_logic lab=vss}
T {wire load estimate, dropped once drawn} 1120 3160 0 0 0.2 0.2 {}
T {about 400 um of Metal2 at 0.1 fF/um, drain straps of M1P and M2xa and the run to RZA and the output gates} 1120 3190 0 0 0.2 0.2 {}
C {capa.sym} 1440 3120 0 0 {name=Cwire_xb value=40f m=1}
C {lab_pin.sym} 1440 3090 0 0 {name=l375 sig_type=std_logic lab=xb}
C {lab_pin.sym} 1440 3150 0 0 {name=l376 sig_type=std_logic lab=vss}
T {wire load estimate, dropped once drawn} 1480 3160 0 0 0.2 0.2 {}
T {about 400 um of Metal2 at 0.1 fF/um, drain straps of M1N and M2xb and the run to RZB and the output gates} 1480 3190 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 3380 0 0 {name=RCP w=0.5e-6 l=54e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 3350 0 0 {name=l377 sig_type=std_logic lab=cresp}
C {lab_pin.sym} 0 3410 0 0 {name=l378 sig_type=std_logic lab=hpp}
T {charge path, 28 kohm: with CH_hp's on-resistance its time constant into Chp matches 10 kohm and CH_in into Cin, so both charges reach the virtual ground together} 40 3420 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 360 3380 0 0 {name=RCN w=0.5e-6 l=54e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 360 3350 0 0 {name=l379 sig_type=std_logic lab=cresn}
C {lab_pin.sym} 360 3410 0 0 {name=l380 sig_type=std_logic lab=hpn}
