v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -600 -380 0 0 {name=p2 lab=vss}
C {ipin.sym} -600 -360 0 0 {name=p3 lab=outp}
C {ipin.sym} -600 -340 0 0 {name=p4 lab=outn}
C {ipin.sym} -600 -320 0 0 {name=p5 lab=vcm_out}
C {opin.sym} -600 -300 0 0 {name=p6 lab=vcmfb}
C {iopin.sym} -600 -280 0 0 {name=p7 lab=ib}
T {BIAS} -400 -120 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 0 0 0 {name=MREF l=10u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -380 30 0 1 {name=l8 sig_type=std_logic lab=ib}
C {lab_pin.sym} -420 0 0 0 {name=l9 sig_type=std_logic lab=ib}
C {lab_pin.sym} -380 -30 0 1 {name=l10 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -380 0 0 1 {name=l11 sig_type=std_logic lab=vdd}
T {ib (0.25 uA) reference diode} -310 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 200 0 0 {name=MPB l=10u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -380 230 0 1 {name=l12 sig_type=std_logic lab=vbt}
C {lab_pin.sym} -420 200 0 0 {name=l13 sig_type=std_logic lab=ib}
C {lab_pin.sym} -380 170 0 1 {name=l14 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -380 200 0 1 {name=l15 sig_type=std_logic lab=vdd}
T {0.11 uA} -310 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 400 0 0 {name=MNB l=10u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -380 370 0 1 {name=l16 sig_type=std_logic lab=vbt}
C {lab_pin.sym} -420 400 0 0 {name=l17 sig_type=std_logic lab=vbt}
C {lab_pin.sym} -380 430 0 1 {name=l18 sig_type=std_logic lab=vss}
C {lab_pin.sym} -380 400 0 1 {name=l19 sig_type=std_logic lab=vss}
T {tail bias diode} -310 380 0 0 0.2 0.2 {}
T {SENSE PAIRS} 400 -120 0 0 0.4 0.4 {}
T {Plain pairs in moderate inversion at low W/L: each transfer is odd, so the two pairs cancel their even error} 400 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MSP l=40u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l20 sig_type=std_logic lab=sum}
C {lab_pin.sym} 380 0 0 0 {name=l21 sig_type=std_logic lab=outp}
C {lab_pin.sym} 420 30 0 1 {name=l22 sig_type=std_logic lab=sp}
C {lab_pin.sym} 420 0 0 1 {name=l23 sig_type=std_logic lab=vss}
T {W/L 1/270, overdrive near 0.2 V: linear over 0.25 V a side} 490 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 200 0 0 {name=MRP l=40u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 170 0 1 {name=l24 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 380 200 0 0 {name=l25 sig_type=std_logic lab=vcm_out}
C {lab_pin.sym} 420 230 0 1 {name=l26 sig_type=std_logic lab=sp}
C {lab_pin.sym} 420 200 0 1 {name=l27 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 400 0 0 {name=MTP l=10u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 370 0 1 {name=l28 sig_type=std_logic lab=sp}
C {lab_pin.sym} 380 400 0 0 {name=l29 sig_type=std_logic lab=vbt}
C {lab_pin.sym} 420 430 0 1 {name=l30 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 400 0 1 {name=l31 sig_type=std_logic lab=vss}
T {80 nA, low enough that the tail keeps 0.12 V at slow_cold} 490 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=MSN l=40u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l32 sig_type=std_logic lab=sum}
C {lab_pin.sym} 780 0 0 0 {name=l33 sig_type=std_logic lab=outn}
C {lab_pin.sym} 820 30 0 1 {name=l34 sig_type=std_logic lab=sn}
C {lab_pin.sym} 820 0 0 1 {name=l35 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 200 0 0 {name=MRN l=40u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 170 0 1 {name=l36 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 780 200 0 0 {name=l37 sig_type=std_logic lab=vcm_out}
C {lab_pin.sym} 820 230 0 1 {name=l38 sig_type=std_logic lab=sn}
C {lab_pin.sym} 820 200 0 1 {name=l39 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 400 0 0 {name=MTN l=10u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 370 0 1 {name=l40 sig_type=std_logic lab=sn}
C {lab_pin.sym} 780 400 0 0 {name=l41 sig_type=std_logic lab=vbt}
C {lab_pin.sym} 820 430 0 1 {name=l42 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 400 0 1 {name=l43 sig_type=std_logic lab=vss}
T {OUTPUT MIRROR} 1200 -120 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MPX l=10u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 30 0 1 {name=l44 sig_type=std_logic lab=sum}
C {lab_pin.sym} 1180 0 0 0 {name=l45 sig_type=std_logic lab=sum}
C {lab_pin.sym} 1220 -30 0 1 {name=l46 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 0 0 1 {name=l47 sig_type=std_logic lab=vdd}
T {sums the outp and outn sense currents} 1290 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 200 0 0 {name=MPM l=10u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 230 0 1 {name=l48 sig_type=std_logic lab=vcmfb}
C {lab_pin.sym} 1180 200 0 0 {name=l49 sig_type=std_logic lab=sum}
C {lab_pin.sym} 1220 170 0 1 {name=l50 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 200 0 1 {name=l51 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 400 0 0 {name=MNV l=20u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 370 0 1 {name=l52 sig_type=std_logic lab=vcmfb}
C {lab_pin.sym} 1180 400 0 0 {name=l53 sig_type=std_logic lab=vcmfb}
C {lab_pin.sym} 1220 430 0 1 {name=l54 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 400 0 1 {name=l55 sig_type=std_logic lab=vss}
T {one twentieth of an OTA common-mode sink} 1290 380 0 0 0.2 0.2 {}
T {WIRE LOADS} 400 520 0 0 0.4 0.4 {}
C {capa.sym} 400 640 0 0 {name=Cwire_vcmfb value=15f m=1}
C {lab_pin.sym} 400 610 0 0 {name=l56 sig_type=std_logic lab=vcmfb}
C {lab_pin.sym} 400 670 0 0 {name=l57 sig_type=std_logic lab=vss}
T {wire load estimate, dropped once drawn} 440 680 0 0 0.2 0.2 {}
T {about 150 um of Metal2 at 0.1 fF/um, to the gates of the OTA's common-mode sinks} 440 710 0 0 0.2 0.2 {}
