v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -800 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -800 -380 0 0 {name=p2 lab=vss}
C {ipin.sym} -800 -360 0 0 {name=p3 lab=vip}
C {ipin.sym} -800 -340 0 0 {name=p4 lab=vin}
C {opin.sym} -800 -320 0 0 {name=p5 lab=outp}
C {opin.sym} -800 -300 0 0 {name=p6 lab=outn}
C {ipin.sym} -800 -280 0 0 {name=p7 lab=vcmfb}
C {ipin.sym} -800 -260 0 0 {name=p8 lab=d1}
C {ipin.sym} -800 -240 0 0 {name=p9 lab=d2}
C {iopin.sym} -800 -220 0 0 {name=p10 lab=ib}
C {ipin.sym} -800 -200 0 0 {name=p11 lab=vcm_in}
C {ipin.sym} -800 -180 0 0 {name=p12 lab=rst}
T {BIAS} -600 -120 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -600 0 0 0 {name=Mtail_ref l=10u w=9u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -580 30 0 1 {name=l12 sig_type=std_logic lab=ib}
C {lab_pin.sym} -620 0 0 0 {name=l13 sig_type=std_logic lab=ib}
C {lab_pin.sym} -580 -30 0 1 {name=l14 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -580 0 0 1 {name=l15 sig_type=std_logic lab=vdd}
T {ib (0.5 uA) reference diode, unit of the tail} -510 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -600 200 0 0 {name=Mbias_pn l=10u w=4.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -580 230 0 1 {name=l16 sig_type=std_logic lab=vbn}
C {lab_pin.sym} -620 200 0 0 {name=l17 sig_type=std_logic lab=ib}
C {lab_pin.sym} -580 170 0 1 {name=l18 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -580 200 0 1 {name=l19 sig_type=std_logic lab=vdd}
T {0.25 uA into the sink bias diode} -510 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -600 400 0 0 {name=Mbias_nn l=20u w=1.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -580 370 0 1 {name=l20 sig_type=std_logic lab=vbn}
C {lab_pin.sym} -620 400 0 0 {name=l21 sig_type=std_logic lab=vbn}
C {lab_pin.sym} -580 430 0 1 {name=l22 sig_type=std_logic lab=vss}
C {lab_pin.sym} -580 400 0 1 {name=l23 sig_type=std_logic lab=vss}
T {sink bias diode, density of the fixed sinks} -510 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -600 600 0 0 {name=Mbias_np l=20u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -580 570 0 1 {name=l24 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} -620 600 0 0 {name=l25 sig_type=std_logic lab=vbn}
C {lab_pin.sym} -580 630 0 1 {name=l26 sig_type=std_logic lab=vss}
C {lab_pin.sym} -580 600 0 1 {name=l27 sig_type=std_logic lab=vss}
T {0.12 uA from the sink bias} -510 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -600 800 0 0 {name=Mbias_pp l=10u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -580 830 0 1 {name=l28 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} -620 800 0 0 {name=l29 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} -580 770 0 1 {name=l30 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -580 800 0 1 {name=l31 sig_type=std_logic lab=vdd}
T {high density diode, about 0.15 V across the tops} -510 780 0 0 0.2 0.2 {}
T {INPUT PAIR} 0 -120 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=Mtail l=10u w=162u ng=36 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l32 sig_type=std_logic lab=tail}
C {lab_pin.sym} -20 0 0 0 {name=l33 sig_type=std_logic lab=ib}
C {lab_pin.sym} 20 -30 0 1 {name=l34 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=l35 sig_type=std_logic lab=vdd}
T {9 uA, 18 reference units, gm1 for the chopped gain at fast_hot} 90 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 200 0 0 {name=Mpair_p l=1u w=640u ng=32 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 1 {name=l36 sig_type=std_logic lab=fold_a}
C {lab_pin.sym} -20 200 0 0 {name=l37 sig_type=std_logic lab=vip}
C {lab_pin.sym} 20 170 0 1 {name=l38 sig_type=std_logic lab=tail}
C {lab_pin.sym} 20 200 0 1 {name=l39 sig_type=std_logic lab=tail}
T {4.5 uA, thick oxide so the gates draw no current, gm/Id 24, thermal noise dominates at 40 kHz} 90 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 400 0 0 {name=Mpair_n l=1u w=640u ng=32 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 430 0 1 {name=l40 sig_type=std_logic lab=fold_b}
C {lab_pin.sym} -20 400 0 0 {name=l41 sig_type=std_logic lab=vin}
C {lab_pin.sym} 20 370 0 1 {name=l42 sig_type=std_logic lab=tail}
C {lab_pin.sym} 20 400 0 1 {name=l43 sig_type=std_logic lab=tail}
T {bulk on the tail node, no body effect} 90 380 0 0 0.2 0.2 {}
T {PSEUDO-RESISTORS} 0 600 0 0 0.4 0.4 {}
T {Subthreshold hv NMOS chains from vcm_in to each input. The replica diode sits on vcm_in, so the chain density tracks it at every corner} 0 630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 700 0 0 {name=Mpr_src l=40u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 730 0 1 {name=l44 sig_type=std_logic lab=vgpr}
C {lab_pin.sym} -20 700 0 0 {name=l45 sig_type=std_logic lab=ib}
C {lab_pin.sym} 20 670 0 1 {name=l46 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 700 0 1 {name=l47 sig_type=std_logic lab=vdd}
T {2 to 4 nA from the ib diode} 90 680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 900 0 0 {name=Mpr_rep l=2u w=120u ng=40 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 870 0 1 {name=l48 sig_type=std_logic lab=vgpr}
C {lab_pin.sym} -20 900 0 0 {name=l49 sig_type=std_logic lab=vgpr}
C {lab_pin.sym} 20 930 0 1 {name=l50 sig_type=std_logic lab=vcm_in}
C {lab_pin.sym} 20 900 0 1 {name=l51 sig_type=std_logic lab=vss}
T {replica diode, W/L 8000 times that of a chain device} 90 880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1100 0 0 {name=Mpr_p1 l=40u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1070 0 1 {name=l52 sig_type=std_logic lab=pr_p1}
C {lab_pin.sym} -20 1100 0 0 {name=l53 sig_type=std_logic lab=vgpr}
C {lab_pin.sym} 20 1130 0 1 {name=l54 sig_type=std_logic lab=vcm_in}
C {lab_pin.sym} 20 1100 0 1 {name=l55 sig_type=std_logic lab=vss}
T {six in series, 0.3 to 0.8 TOhm at Vds 0 over the corners, thick oxide so no gate current} 90 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1300 0 0 {name=Mpr_p2 l=40u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1270 0 1 {name=l56 sig_type=std_logic lab=pr_p2}
C {lab_pin.sym} -20 1300 0 0 {name=l57 sig_type=std_logic lab=vgpr}
C {lab_pin.sym} 20 1330 0 1 {name=l58 sig_type=std_logic lab=pr_p1}
C {lab_pin.sym} 20 1300 0 1 {name=l59 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1500 0 0 {name=Mpr_p3 l=40u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1470 0 1 {name=l60 sig_type=std_logic lab=pr_p3}
C {lab_pin.sym} -20 1500 0 0 {name=l61 sig_type=std_logic lab=vgpr}
C {lab_pin.sym} 20 1530 0 1 {name=l62 sig_type=std_logic lab=pr_p2}
C {lab_pin.sym} 20 1500 0 1 {name=l63 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1700 0 0 {name=Mpr_p4 l=40u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1670 0 1 {name=l64 sig_type=std_logic lab=pr_p4}
C {lab_pin.sym} -20 1700 0 0 {name=l65 sig_type=std_logic lab=vgpr}
C {lab_pin.sym} 20 1730 0 1 {name=l66 sig_type=std_logic lab=pr_p3}
C {lab_pin.sym} 20 1700 0 1 {name=l67 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1900 0 0 {name=Mpr_p5 l=40u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1870 0 1 {name=l68 sig_type=std_logic lab=pr_p5}
C {lab_pin.sym} -20 1900 0 0 {name=l69 sig_type=std_logic lab=vgpr}
C {lab_pin.sym} 20 1930 0 1 {name=l70 sig_type=std_logic lab=pr_p4}
C {lab_pin.sym} 20 1900 0 1 {name=l71 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 2100 0 0 {name=Mpr_p6 l=40u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2070 0 1 {name=l72 sig_type=std_logic lab=vip}
C {lab_pin.sym} -20 2100 0 0 {name=l73 sig_type=std_logic lab=vgpr}
C {lab_pin.sym} 20 2130 0 1 {name=l74 sig_type=std_logic lab=pr_p5}
C {lab_pin.sym} 20 2100 0 1 {name=l75 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 2300 0 0 {name=Mpr_n1 l=40u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2270 0 1 {name=l76 sig_type=std_logic lab=pr_n1}
C {lab_pin.sym} -20 2300 0 0 {name=l77 sig_type=std_logic lab=vgpr}
C {lab_pin.sym} 20 2330 0 1 {name=l78 sig_type=std_logic lab=vcm_in}
C {lab_pin.sym} 20 2300 0 1 {name=l79 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 2500 0 0 {name=Mpr_n2 l=40u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2470 0 1 {name=l80 sig_type=std_logic lab=pr_n2}
C {lab_pin.sym} -20 2500 0 0 {name=l81 sig_type=std_logic lab=vgpr}
C {lab_pin.sym} 20 2530 0 1 {name=l82 sig_type=std_logic lab=pr_n1}
C {lab_pin.sym} 20 2500 0 1 {name=l83 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 2700 0 0 {name=Mpr_n3 l=40u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2670 0 1 {name=l84 sig_type=std_logic lab=pr_n3}
C {lab_pin.sym} -20 2700 0 0 {name=l85 sig_type=std_logic lab=vgpr}
C {lab_pin.sym} 20 2730 0 1 {name=l86 sig_type=std_logic lab=pr_n2}
C {lab_pin.sym} 20 2700 0 1 {name=l87 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 2900 0 0 {name=Mpr_n4 l=40u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2870 0 1 {name=l88 sig_type=std_logic lab=pr_n4}
C {lab_pin.sym} -20 2900 0 0 {name=l89 sig_type=std_logic lab=vgpr}
C {lab_pin.sym} 20 2930 0 1 {name=l90 sig_type=std_logic lab=pr_n3}
C {lab_pin.sym} 20 2900 0 1 {name=l91 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 3100 0 0 {name=Mpr_n5 l=40u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 3070 0 1 {name=l92 sig_type=std_logic lab=pr_n5}
C {lab_pin.sym} -20 3100 0 0 {name=l93 sig_type=std_logic lab=vgpr}
C {lab_pin.sym} 20 3130 0 1 {name=l94 sig_type=std_logic lab=pr_n4}
C {lab_pin.sym} 20 3100 0 1 {name=l95 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 3300 0 0 {name=Mpr_n6 l=40u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 3270 0 1 {name=l96 sig_type=std_logic lab=vin}
C {lab_pin.sym} -20 3300 0 0 {name=l97 sig_type=std_logic lab=vgpr}
C {lab_pin.sym} 20 3330 0 1 {name=l98 sig_type=std_logic lab=pr_n5}
C {lab_pin.sym} 20 3300 0 1 {name=l99 sig_type=std_logic lab=vss}
T {SINKS} 400 -120 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=Msink_a l=20u w=21.5u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l100 sig_type=std_logic lab=fold_a}
C {lab_pin.sym} 380 0 0 0 {name=l101 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 420 30 0 1 {name=l102 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 0 0 1 {name=l103 sig_type=std_logic lab=vss}
T {3.25 uA at 0.2 V drain, long L for flicker at 40 kHz} 490 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 200 0 0 {name=Msink_b l=20u w=21.5u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 170 0 1 {name=l104 sig_type=std_logic lab=fold_b}
C {lab_pin.sym} 380 200 0 0 {name=l105 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 420 230 0 1 {name=l106 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 200 0 1 {name=l107 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 400 0 0 {name=Msink_cma l=20u w=16.3u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 370 0 1 {name=l108 sig_type=std_logic lab=fold_a}
C {lab_pin.sym} 380 400 0 0 {name=l109 sig_type=std_logic lab=vcmfb}
C {lab_pin.sym} 420 430 0 1 {name=l110 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 400 0 1 {name=l111 sig_type=std_logic lab=vss}
T {common-mode part, 1.7 uA, 20 times the CMFB diode, a large share so that fixed-current errors stay small against it} 490 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 600 0 0 {name=Msink_cmb l=20u w=16.3u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 570 0 1 {name=l112 sig_type=std_logic lab=fold_b}
C {lab_pin.sym} 380 600 0 0 {name=l113 sig_type=std_logic lab=vcmfb}
C {lab_pin.sym} 420 630 0 1 {name=l114 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 600 0 1 {name=l115 sig_type=std_logic lab=vss}
T {DEMODULATOR} 800 -120 0 0 0.4 0.4 {}
T {d1 high: fold_a to the outn cascode, so vip up moves outp up} 800 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=Mdem_1a l=0.25u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l116 sig_type=std_logic lab=fold_a}
C {lab_pin.sym} 780 0 0 0 {name=l117 sig_type=std_logic lab=d1}
C {lab_pin.sym} 820 30 0 1 {name=l118 sig_type=std_logic lab=src_n}
C {lab_pin.sym} 820 0 0 1 {name=l119 sig_type=std_logic lab=vss}
T {Ron well below the sink resistance at slow_cold, 1.1 V} 890 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 200 0 0 {name=Mdem_1b l=0.25u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 170 0 1 {name=l120 sig_type=std_logic lab=fold_b}
C {lab_pin.sym} 780 200 0 0 {name=l121 sig_type=std_logic lab=d1}
C {lab_pin.sym} 820 230 0 1 {name=l122 sig_type=std_logic lab=src_p}
C {lab_pin.sym} 820 200 0 1 {name=l123 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 400 0 0 {name=Mdem_2a l=0.25u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 370 0 1 {name=l124 sig_type=std_logic lab=fold_a}
C {lab_pin.sym} 780 400 0 0 {name=l125 sig_type=std_logic lab=d2}
C {lab_pin.sym} 820 430 0 1 {name=l126 sig_type=std_logic lab=src_p}
C {lab_pin.sym} 820 400 0 1 {name=l127 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 600 0 0 {name=Mdem_2b l=0.25u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 570 0 1 {name=l128 sig_type=std_logic lab=fold_b}
C {lab_pin.sym} 780 600 0 0 {name=l129 sig_type=std_logic lab=d2}
C {lab_pin.sym} 820 630 0 1 {name=l130 sig_type=std_logic lab=src_n}
C {lab_pin.sym} 820 600 0 1 {name=l131 sig_type=std_logic lab=vss}
T {NMOS CASCODES} 1200 -120 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=Mnc_p l=4u w=12u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l132 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1180 0 0 0 {name=l133 sig_type=std_logic lab=ncg_p}
C {lab_pin.sym} 1220 30 0 1 {name=l134 sig_type=std_logic lab=src_p}
C {lab_pin.sym} 1220 0 0 1 {name=l135 sig_type=std_logic lab=vss}
T {gate driven by its booster, gm/Id 25 for 0.1 V saturation} 1290 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 200 0 0 {name=Mnc_n l=4u w=12u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 170 0 1 {name=l136 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1180 200 0 0 {name=l137 sig_type=std_logic lab=ncg_n}
C {lab_pin.sym} 1220 230 0 1 {name=l138 sig_type=std_logic lab=src_n}
C {lab_pin.sym} 1220 200 0 1 {name=l139 sig_type=std_logic lab=vss}
T {CASCODE BOOSTERS} 1600 -120 0 0 0.4 0.4 {}
T {Each booster holds its cascode source at vref, so the sinks stay just saturated} 1600 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 0 0 0 {name=Mnc_boost_tail_p l=10u w=1.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 30 0 1 {name=l140 sig_type=std_logic lab=bt_p}
C {lab_pin.sym} 1580 0 0 0 {name=l141 sig_type=std_logic lab=ib}
C {lab_pin.sym} 1620 -30 0 1 {name=l142 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1620 0 0 1 {name=l143 sig_type=std_logic lab=vdd}
T {0.1 uA} 1690 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 200 0 0 {name=Mnc_boost_in_p l=10u w=40u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 230 0 1 {name=l144 sig_type=std_logic lab=ncg_p}
C {lab_pin.sym} 1580 200 0 0 {name=l145 sig_type=std_logic lab=src_p}
C {lab_pin.sym} 1620 170 0 1 {name=l146 sig_type=std_logic lab=bt_p}
C {lab_pin.sym} 1620 200 0 1 {name=l147 sig_type=std_logic lab=bt_p}
T {PMOS pair takes inputs near 0.2 V, large area because its flicker lands at baseband} 1690 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 400 0 0 {name=Mnc_boost_ref_p l=10u w=40u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 430 0 1 {name=l148 sig_type=std_logic lab=bm_p}
C {lab_pin.sym} 1580 400 0 0 {name=l149 sig_type=std_logic lab=vref}
C {lab_pin.sym} 1620 370 0 1 {name=l150 sig_type=std_logic lab=bt_p}
C {lab_pin.sym} 1620 400 0 1 {name=l151 sig_type=std_logic lab=bt_p}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 600 0 0 {name=Mnc_boost_dio_p l=40u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 570 0 1 {name=l152 sig_type=std_logic lab=bm_p}
C {lab_pin.sym} 1580 600 0 0 {name=l153 sig_type=std_logic lab=bm_p}
C {lab_pin.sym} 1620 630 0 1 {name=l154 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 600 0 1 {name=l155 sig_type=std_logic lab=vss}
T {long L, low gm and large area for baseband flicker} 1690 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 800 0 0 {name=Mnc_boost_mir_p l=40u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 770 0 1 {name=l156 sig_type=std_logic lab=ncg_p}
C {lab_pin.sym} 1580 800 0 0 {name=l157 sig_type=std_logic lab=bm_p}
C {lab_pin.sym} 1620 830 0 1 {name=l158 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 800 0 1 {name=l159 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1000 0 0 {name=Mnc_boost_tail_n l=10u w=1.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 1030 0 1 {name=l160 sig_type=std_logic lab=bt_n}
C {lab_pin.sym} 1580 1000 0 0 {name=l161 sig_type=std_logic lab=ib}
C {lab_pin.sym} 1620 970 0 1 {name=l162 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1620 1000 0 1 {name=l163 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1200 0 0 {name=Mnc_boost_in_n l=10u w=40u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 1230 0 1 {name=l164 sig_type=std_logic lab=ncg_n}
C {lab_pin.sym} 1580 1200 0 0 {name=l165 sig_type=std_logic lab=src_n}
C {lab_pin.sym} 1620 1170 0 1 {name=l166 sig_type=std_logic lab=bt_n}
C {lab_pin.sym} 1620 1200 0 1 {name=l167 sig_type=std_logic lab=bt_n}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1400 0 0 {name=Mnc_boost_ref_n l=10u w=40u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 1430 0 1 {name=l168 sig_type=std_logic lab=bm_n}
C {lab_pin.sym} 1580 1400 0 0 {name=l169 sig_type=std_logic lab=vref}
C {lab_pin.sym} 1620 1370 0 1 {name=l170 sig_type=std_logic lab=bt_n}
C {lab_pin.sym} 1620 1400 0 1 {name=l171 sig_type=std_logic lab=bt_n}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1600 0 0 {name=Mnc_boost_dio_n l=40u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1570 0 1 {name=l172 sig_type=std_logic lab=bm_n}
C {lab_pin.sym} 1580 1600 0 0 {name=l173 sig_type=std_logic lab=bm_n}
C {lab_pin.sym} 1620 1630 0 1 {name=l174 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 1600 0 1 {name=l175 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1800 0 0 {name=Mnc_boost_mir_n l=40u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1770 0 1 {name=l176 sig_type=std_logic lab=ncg_n}
C {lab_pin.sym} 1580 1800 0 0 {name=l177 sig_type=std_logic lab=bm_n}
C {lab_pin.sym} 1620 1830 0 1 {name=l178 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 1800 0 1 {name=l179 sig_type=std_logic lab=vss}
T {BOOSTER REFERENCE} 2000 -120 0 0 0.4 0.4 {}
T {vref is the difference of two NMOS gate voltages at densities 300 apart, 0.20 to 0.22 V at every corner} 2000 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 0 0 0 {name=Mnc_boost_ra l=10u w=0.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 30 0 1 {name=l180 sig_type=std_logic lab=vra}
C {lab_pin.sym} 1980 0 0 0 {name=l181 sig_type=std_logic lab=ib}
C {lab_pin.sym} 2020 -30 0 1 {name=l182 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2020 0 0 1 {name=l183 sig_type=std_logic lab=vdd}
T {50 nA} 2090 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 200 0 0 {name=Mnc_boost_da l=2u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 170 0 1 {name=l184 sig_type=std_logic lab=vra}
C {lab_pin.sym} 1980 200 0 0 {name=l185 sig_type=std_logic lab=vra}
C {lab_pin.sym} 2020 230 0 1 {name=l186 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2020 200 0 1 {name=l187 sig_type=std_logic lab=vss}
T {high density diode} 2090 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 400 0 0 {name=Mnc_boost_fol l=2u w=30u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 370 0 1 {name=l188 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1980 400 0 0 {name=l189 sig_type=std_logic lab=vra}
C {lab_pin.sym} 2020 430 0 1 {name=l190 sig_type=std_logic lab=vref}
C {lab_pin.sym} 2020 400 0 1 {name=l191 sig_type=std_logic lab=vss}
T {low density follower, same L as the diode} 2090 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 600 0 0 {name=Mnc_boost_rs l=20u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 570 0 1 {name=l192 sig_type=std_logic lab=vref}
C {lab_pin.sym} 1980 600 0 0 {name=l193 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 2020 630 0 1 {name=l194 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2020 600 0 1 {name=l195 sig_type=std_logic lab=vss}
T {sink replica, about 50 nA} 2090 580 0 0 0.2 0.2 {}
T {PMOS CASCODES AND TOPS} 2400 -120 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 0 0 0 {name=Mtop_p l=60u w=54u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 30 0 1 {name=l196 sig_type=std_logic lab=top_p}
C {lab_pin.sym} 2380 0 0 0 {name=l197 sig_type=std_logic lab=ib}
C {lab_pin.sym} 2420 -30 0 1 {name=l198 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2420 0 0 1 {name=l199 sig_type=std_logic lab=vdd}
T {0.5 uA, L 60u and low current because their flicker lands at baseband} 2490 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 200 0 0 {name=Mtop_n l=60u w=54u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 230 0 1 {name=l200 sig_type=std_logic lab=top_n}
C {lab_pin.sym} 2380 200 0 0 {name=l201 sig_type=std_logic lab=ib}
C {lab_pin.sym} 2420 170 0 1 {name=l202 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2420 200 0 1 {name=l203 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 400 0 0 {name=Mpc_p l=4u w=12u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 430 0 1 {name=l204 sig_type=std_logic lab=outp}
C {lab_pin.sym} 2380 400 0 0 {name=l205 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 2420 370 0 1 {name=l206 sig_type=std_logic lab=top_p}
C {lab_pin.sym} 2420 400 0 1 {name=l207 sig_type=std_logic lab=vdd}
T {weak inversion, 0.1 V saturation for the output swing} 2490 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 600 0 0 {name=Mpc_n l=4u w=12u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 630 0 1 {name=l208 sig_type=std_logic lab=outn}
C {lab_pin.sym} 2380 600 0 0 {name=l209 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 2420 570 0 1 {name=l210 sig_type=std_logic lab=top_n}
C {lab_pin.sym} 2420 600 0 1 {name=l211 sig_type=std_logic lab=vdd}
T {RESET SWITCHES} 400 800 0 0 0.4 0.4 {}
T {While rst is high the inputs are tied to vreset, a copy of vcm_in from a buffer that runs only in reset. vcm_in itself sinks only 25 nA, far too little for the charge that the supply ramp puts on the inputs} 400 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 900 0 0 {name=Mrst_p l=1u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 870 0 1 {name=l212 sig_type=std_logic lab=vip}
C {lab_pin.sym} 380 900 0 0 {name=l213 sig_type=std_logic lab=rst}
C {lab_pin.sym} 420 930 0 1 {name=l214 sig_type=std_logic lab=vreset}
C {lab_pin.sym} 420 900 0 1 {name=l215 sig_type=std_logic lab=vss}
T {thick oxide, no gate current; on, 0.1 MOhm at slow_cold with the inputs at vreset} 490 880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 1100 0 0 {name=Mrst_n l=1u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1070 0 1 {name=l216 sig_type=std_logic lab=vin}
C {lab_pin.sym} 380 1100 0 0 {name=l217 sig_type=std_logic lab=rst}
C {lab_pin.sym} 420 1130 0 1 {name=l218 sig_type=std_logic lab=vreset}
C {lab_pin.sym} 420 1100 0 1 {name=l219 sig_type=std_logic lab=vss}
T {narrowest finger for the least junction and channel charge; off, it passes 0.02 to 0.4 fA at 10 mV, 0.1 to 1.3 percent of the chain's current, junction-limited at L 1u as at 0.45u} 490 1080 0 0 0.2 0.2 {}
T {RESET BUFFER} 800 800 0 0 0.4 0.4 {}
T {Two stages, so that the first stage's mirror sees equal drain voltages and vreset lands within a millivolt of vcm_in from 0.1 to 0.36 V. The load behind the switches is resistive above 100 kHz, so the loop needs no compensation capacitor. Out of reset both stages are cut and Mhold ties vreset to vcm_in, so the open switches see no voltage across them} 800 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 950 0 0 {name=Mbuffer_tail l=6u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 920 0 1 {name=l220 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 780 950 0 0 {name=l221 sig_type=std_logic lab=rstb}
C {lab_pin.sym} 820 980 0 1 {name=l222 sig_type=std_logic lab=buffer_tail}
C {lab_pin.sym} 820 950 0 1 {name=l223 sig_type=std_logic lab=vdd}
T {gate at vss in reset, 0.8 to 2 uA over the corners; the buffer runs as soon as the supply does, ahead of the OTA's own bias} 890 930 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1150 0 0 {name=Mbuffer_src l=6u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1120 0 1 {name=l224 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 780 1150 0 0 {name=l225 sig_type=std_logic lab=rstb}
C {lab_pin.sym} 820 1180 0 1 {name=l226 sig_type=std_logic lab=vreset}
C {lab_pin.sym} 820 1150 0 1 {name=l227 sig_type=std_logic lab=vdd}
T {output pull-up, same as the tail} 890 1130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1350 0 0 {name=Mbuffer_a l=4u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1320 0 1 {name=l228 sig_type=std_logic lab=buffer_tail}
C {lab_pin.sym} 780 1350 0 0 {name=l229 sig_type=std_logic lab=vreset}
C {lab_pin.sym} 820 1380 0 1 {name=l230 sig_type=std_logic lab=buffer_dio}
C {lab_pin.sym} 820 1350 0 1 {name=l231 sig_type=std_logic lab=buffer_tail}
T {bulk on the tail for headroom with vcm_in at 0.1 V} 890 1330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1550 0 0 {name=Mbuffer_b l=4u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1520 0 1 {name=l232 sig_type=std_logic lab=buffer_tail}
C {lab_pin.sym} 780 1550 0 0 {name=l233 sig_type=std_logic lab=vcm_in}
C {lab_pin.sym} 820 1580 0 1 {name=l234 sig_type=std_logic lab=buffer_out}
C {lab_pin.sym} 820 1550 0 1 {name=l235 sig_type=std_logic lab=buffer_tail}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1750 0 0 {name=Mbuffer_dio l=20u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1720 0 1 {name=l236 sig_type=std_logic lab=buffer_dio}
C {lab_pin.sym} 780 1750 0 0 {name=l237 sig_type=std_logic lab=buffer_dio}
C {lab_pin.sym} 820 1780 0 1 {name=l238 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 1750 0 1 {name=l239 sig_type=std_logic lab=vss}
T {long L for a high first-stage gain} 890 1730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1950 0 0 {name=Mbuffer_mir l=20u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1920 0 1 {name=l240 sig_type=std_logic lab=buffer_out}
C {lab_pin.sym} 780 1950 0 0 {name=l241 sig_type=std_logic lab=buffer_dio}
C {lab_pin.sym} 820 1980 0 1 {name=l242 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 1950 0 1 {name=l243 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 2150 0 0 {name=Mbuffer_sink l=20u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 2120 0 1 {name=l244 sig_type=std_logic lab=vreset}
C {lab_pin.sym} 780 2150 0 0 {name=l245 sig_type=std_logic lab=buffer_out}
C {lab_pin.sym} 820 2180 0 1 {name=l246 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 2150 0 1 {name=l247 sig_type=std_logic lab=vss}
T {density of the mirror at the pull-up current, so buffer_out rests at the diode's voltage; sinks far more than the pull-up while the inputs are high} 890 2130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 2350 0 0 {name=Mbuffer_off l=1u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 2320 0 1 {name=l248 sig_type=std_logic lab=buffer_out}
C {lab_pin.sym} 780 2350 0 0 {name=l249 sig_type=std_logic lab=rstb}
C {lab_pin.sym} 820 2380 0 1 {name=l250 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 2350 0 1 {name=l251 sig_type=std_logic lab=vss}
T {holds the sink off out of reset} 890 2330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 950 0 0 {name=Mhold l=1u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 920 0 1 {name=l252 sig_type=std_logic lab=vreset}
C {lab_pin.sym} 1180 950 0 0 {name=l253 sig_type=std_logic lab=rstb}
C {lab_pin.sym} 1220 980 0 1 {name=l254 sig_type=std_logic lab=vcm_in}
C {lab_pin.sym} 1220 950 0 1 {name=l255 sig_type=std_logic lab=vss}
T {ties vreset to vcm_in out of reset} 1290 930 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1150 0 0 {name=Minv_p l=1u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1120 0 1 {name=l256 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1180 1150 0 0 {name=l257 sig_type=std_logic lab=rst}
C {lab_pin.sym} 1220 1180 0 1 {name=l258 sig_type=std_logic lab=rstb}
C {lab_pin.sym} 1220 1150 0 1 {name=l259 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1350 0 0 {name=Minv_n l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1320 0 1 {name=l260 sig_type=std_logic lab=rstb}
C {lab_pin.sym} 1180 1350 0 0 {name=l261 sig_type=std_logic lab=rst}
C {lab_pin.sym} 1220 1380 0 1 {name=l262 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 1350 0 1 {name=l263 sig_type=std_logic lab=vss}
T {rstb cuts the buffer and closes Mhold only after rst has opened the switches} 1290 1330 0 0 0.2 0.2 {}
