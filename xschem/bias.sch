v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 40 0 0 {name=p2 lab=vss}
C {iopin.sym} -400 80 0 0 {name=p3 lab=ib_ota}
C {iopin.sym} -400 120 0 0 {name=p4 lab=ib_cmfb}
C {iopin.sym} -400 160 0 0 {name=p5 lab=ib_servo}
C {opin.sym} -400 200 0 0 {name=p6 lab=vcm_in}
C {opin.sym} -400 240 0 0 {name=p7 lab=vcm_out}
C {opin.sym} -400 280 0 0 {name=p8 lab=vmid}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MN1 l=4u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=nb}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=nb}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vss}
T {hv, W/L 10 at 0.25 uA: weak inversion with Vgs near 0.4 V, so the mirrors stay saturated} 40 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 360 0 0 0 {name=MN2 l=4u w=320u ng=32 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 380 -30 0 0 {name=l5 sig_type=std_logic lab=pb}
C {lab_pin.sym} 340 0 0 0 {name=l6 sig_type=std_logic lab=nb}
C {lab_pin.sym} 380 30 0 0 {name=l7 sig_type=std_logic lab=ns}
C {lab_pin.sym} 380 0 0 0 {name=l8 sig_type=std_logic lab=vss}
T {K = 8, so I = n UT ln 8 / R} 400 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 0 0 0 {name=MP3 l=4u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 30 0 0 {name=l9 sig_type=std_logic lab=pb}
C {lab_pin.sym} 700 0 0 0 {name=l10 sig_type=std_logic lab=pb}
C {lab_pin.sym} 740 -30 0 0 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 740 0 0 0 {name=l12 sig_type=std_logic lab=vdd}
T {mirror, long L against supply pull} 760 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 0 0 0 {name=MP4 l=4u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 30 0 0 {name=l13 sig_type=std_logic lab=nb}
C {lab_pin.sym} 1060 0 0 0 {name=l14 sig_type=std_logic lab=pb}
C {lab_pin.sym} 1100 -30 0 0 {name=l15 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1100 0 0 0 {name=l16 sig_type=std_logic lab=vdd}
C {sg13g2_pr/rppd.sym} 1440 0 0 0 {name=RB w=0.5e-6 l=446e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1440 -30 0 0 {name=l17 sig_type=std_logic lab=ns}
C {lab_pin.sym} 1440 30 0 0 {name=l18 sig_type=std_logic lab=vss}
T {rppd 232 k, TC +170 ppm/K so gm tracks 1/R} 1480 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1080 260 0 0 {name=MOTA l=4u w=80u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 230 0 0 {name=l29 sig_type=std_logic lab=ib_ota}
C {lab_pin.sym} 1060 260 0 0 {name=l30 sig_type=std_logic lab=nb}
C {lab_pin.sym} 1100 290 0 0 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1100 260 0 0 {name=l32 sig_type=std_logic lab=vss}
T {0.5 uA sink} 1120 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1440 260 0 0 {name=MCMF l=4u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 230 0 0 {name=l33 sig_type=std_logic lab=ib_cmfb}
C {lab_pin.sym} 1420 260 0 0 {name=l34 sig_type=std_logic lab=nb}
C {lab_pin.sym} 1460 290 0 0 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1460 260 0 0 {name=l36 sig_type=std_logic lab=vss}
T {0.25 uA sink} 1480 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 520 0 0 {name=MSRV l=4u w=16u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 490 0 0 {name=l37 sig_type=std_logic lab=ib_servo}
C {lab_pin.sym} -20 520 0 0 {name=l38 sig_type=std_logic lab=nb}
C {lab_pin.sym} 20 550 0 0 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 520 0 0 {name=l40 sig_type=std_logic lab=vss}
T {0.1 uA sink} 40 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 520 0 0 {name=MD1 l=4u w=6.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 550 0 0 {name=l41 sig_type=std_logic lab=vss}
C {lab_pin.sym} 340 520 0 0 {name=l42 sig_type=std_logic lab=vss}
C {lab_pin.sym} 380 490 0 0 {name=l43 sig_type=std_logic lab=dmid}
C {lab_pin.sym} 380 520 0 0 {name=l44 sig_type=std_logic lab=dmid}
T {diode stack, own wells} 400 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 520 0 0 {name=MD2 l=4u w=6.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 550 0 0 {name=l45 sig_type=std_logic lab=dmid}
C {lab_pin.sym} 700 520 0 0 {name=l46 sig_type=std_logic lab=dmid}
C {lab_pin.sym} 740 490 0 0 {name=l47 sig_type=std_logic lab=vcm_out}
C {lab_pin.sym} 740 520 0 0 {name=l48 sig_type=std_logic lab=vcm_out}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 520 0 0 {name=MD3 l=4u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 550 0 0 {name=l49 sig_type=std_logic lab=vcm_out}
C {lab_pin.sym} 1060 520 0 0 {name=l50 sig_type=std_logic lab=vcm_out}
C {lab_pin.sym} 1100 490 0 0 {name=l51 sig_type=std_logic lab=dtop}
C {lab_pin.sym} 1100 520 0 0 {name=l52 sig_type=std_logic lab=dtop}
T {2.4x wider above: vcm_out = vdd/2 + n UT ln 2.4} 1120 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 520 0 0 {name=MD4 l=4u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 550 0 0 {name=l53 sig_type=std_logic lab=dtop}
C {lab_pin.sym} 1420 520 0 0 {name=l54 sig_type=std_logic lab=dtop}
C {lab_pin.sym} 1460 490 0 0 {name=l55 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1460 520 0 0 {name=l56 sig_type=std_logic lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 0 780 0 0 {name=CVO model=cap_cmim w=51.6e-6 l=51.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 750 0 0 {name=l57 sig_type=std_logic lab=vcm_out}
C {lab_pin.sym} 0 810 0 0 {name=l58 sig_type=std_logic lab=vss}
T {4 pF decoupling for range-switch kicks} 40 820 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 360 780 0 0 {name=CVI model=cap_cmim w=25.8e-6 l=25.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 360 750 0 0 {name=l59 sig_type=std_logic lab=vcm_in}
C {lab_pin.sym} 360 810 0 0 {name=l60 sig_type=std_logic lab=vss}
T {1 pF} 400 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 780 0 0 {name=MVF l=40u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 750 0 0 {name=l61 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 700 780 0 0 {name=l62 sig_type=std_logic lab=vcm_out}
C {lab_pin.sym} 740 810 0 0 {name=l63 sig_type=std_logic lab=vcm_in}
C {lab_pin.sym} 740 780 0 0 {name=l64 sig_type=std_logic lab=vss}
T {follower: vcm_in sits one low-density Vgs under vcm_out and drops with it at slow corners, where the input pair needs the headroom} 760 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1080 780 0 0 {name=MVS l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 750 0 0 {name=l65 sig_type=std_logic lab=vcm_in}
C {lab_pin.sym} 1060 780 0 0 {name=l66 sig_type=std_logic lab=nb}
C {lab_pin.sym} 1100 810 0 0 {name=l67 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1100 780 0 0 {name=l68 sig_type=std_logic lab=vss}
T {25 nA sink, stiff against the 2 nA of the OTA's pseudo-resistor replica} 1120 820 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 0 1040 0 0 {name=RMH w=0.5e-6 l=100e-6 model=rhigh body=vss spiceprefix=X b=71 m=1}
C {lab_pin.sym} 0 1010 0 0 {name=l69 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 1070 0 0 {name=l70 sig_type=std_logic lab=vmid}
T {rhigh 21 M, 72 strips of 100 um: 30 nA at tt and at most 40 nA at fast_hot} 40 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 360 1040 0 0 {name=RML w=0.5e-6 l=100e-6 model=rhigh body=vss spiceprefix=X b=71 m=1}
C {lab_pin.sym} 360 1010 0 0 {name=l71 sig_type=std_logic lab=vmid}
C {lab_pin.sym} 360 1070 0 0 {name=l72 sig_type=std_logic lab=vss}
T {same as RMH, so vmid = vdd/2 at every corner; 10.7 M source, 1 mV per 100 pA of gate current} 400 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 720 1040 0 0 {name=CMH model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 720 1010 0 0 {name=l73 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 720 1070 0 0 {name=l74 sig_type=std_logic lab=vmid}
T {2 pF to each rail, so a supply step divides at once as the resistors do} 760 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1080 1040 0 0 {name=CML model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1080 1010 0 0 {name=l75 sig_type=std_logic lab=vmid}
C {lab_pin.sym} 1080 1070 0 0 {name=l76 sig_type=std_logic lab=vss}
T {2 pF, 43 us with the divider} 1120 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 260 0 0 {name=MSC l=20u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 0 {name=l19 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 260 0 0 {name=l20 sig_type=std_logic lab=sx}
C {lab_pin.sym} 20 290 0 0 {name=l21 sig_type=std_logic lab=sx}
C {lab_pin.sym} 20 260 0 0 {name=l22 sig_type=std_logic lab=vdd}
T {diode drop ahead of MSP: its idle current falls from 25 nA to 25 pA at fast_hot} 40 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 360 260 0 0 {name=MSP l=20u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 380 230 0 0 {name=l23 sig_type=std_logic lab=sx}
C {lab_pin.sym} 340 260 0 0 {name=l24 sig_type=std_logic lab=nb}
C {lab_pin.sym} 380 290 0 0 {name=l25 sig_type=std_logic lab=sy}
C {lab_pin.sym} 380 260 0 0 {name=l26 sig_type=std_logic lab=vdd}
T {sense: fully on only while nb sits at zero} 400 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 260 0 0 {name=MSN l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 740 230 0 0 {name=l27 sig_type=std_logic lab=sy}
C {lab_pin.sym} 700 260 0 0 {name=l28 sig_type=std_logic lab=nb}
C {lab_pin.sym} 740 290 0 0 {name=l29 sig_type=std_logic lab=vss}
C {lab_pin.sym} 740 260 0 0 {name=l30 sig_type=std_logic lab=vss}
T {Iref/10 sink, a thousand times MSP's current once the core runs} 760 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 -260 0 0 {name=MSI l=10u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 -290 0 0 {name=l77 sig_type=std_logic lab=pb}
C {lab_pin.sym} 1060 -260 0 0 {name=l78 sig_type=std_logic lab=sy}
C {lab_pin.sym} 1100 -230 0 0 {name=l79 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1100 -260 0 0 {name=l80 sig_type=std_logic lab=vss}
T {injector: low VT to start the core at slow_cold, long L to hold its leakage under 1 nA at fast_hot} 1120 -220 0 0 0.2 0.2 {}
C {capa.sym} 0 1300 0 0 {name=Cwire_ib_ota value=20f m=1}
C {lab_pin.sym} 0 1270 0 0 {name=l81 sig_type=std_logic lab=ib_ota}
C {lab_pin.sym} 0 1330 0 0 {name=l82 sig_type=std_logic lab=vss}
T {wire load estimate, dropped once drawn} 40 1340 0 0 0.2 0.2 {}
T {about 200 um of Metal2 at 0.1 fF/um, to the OTA's tail reference diode} 40 1370 0 0 0.2 0.2 {}
C {capa.sym} 360 1300 0 0 {name=Cwire_ib_cmfb value=25f m=1}
C {lab_pin.sym} 360 1270 0 0 {name=l83 sig_type=std_logic lab=ib_cmfb}
C {lab_pin.sym} 360 1330 0 0 {name=l84 sig_type=std_logic lab=vss}
T {wire load estimate, dropped once drawn} 400 1340 0 0 0.2 0.2 {}
T {about 250 um of Metal2 at 0.1 fF/um, to the CMFB's reference diode} 400 1370 0 0 0.2 0.2 {}
C {capa.sym} 720 1300 0 0 {name=Cwire_ib_servo value=40f m=1}
C {lab_pin.sym} 720 1270 0 0 {name=l85 sig_type=std_logic lab=ib_servo}
C {lab_pin.sym} 720 1330 0 0 {name=l86 sig_type=std_logic lab=vss}
T {wire load estimate, dropped once drawn} 760 1340 0 0 0.2 0.2 {}
T {about 400 um of Metal2 at 0.1 fF/um, into the servo's bias row} 760 1370 0 0 0.2 0.2 {}
C {capa.sym} 0 1560 0 0 {name=Cwire_vcm_out value=100f m=1}
C {lab_pin.sym} 0 1530 0 0 {name=l87 sig_type=std_logic lab=vcm_out}
C {lab_pin.sym} 0 1590 0 0 {name=l88 sig_type=std_logic lab=vss}
T {wire load estimate, dropped once drawn} 40 1600 0 0 0.2 0.2 {}
T {about 1 mm of Metal2 at 0.1 fF/um, trunk to the array's range switches, the CMFB, cap_out and the servo} 40 1630 0 0 0.2 0.2 {}
C {capa.sym} 720 1560 0 0 {name=Cwire_vcm_in value=25f m=1}
C {lab_pin.sym} 720 1530 0 0 {name=l89 sig_type=std_logic lab=vcm_in}
C {lab_pin.sym} 720 1590 0 0 {name=l90 sig_type=std_logic lab=vss}
T {wire load estimate, dropped once drawn} 760 1600 0 0 0.2 0.2 {}
T {about 250 um of Metal2 at 0.1 fF/um, to the OTA's pseudo-resistors} 760 1630 0 0 0.2 0.2 {}
