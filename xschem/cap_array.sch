v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Sampling and feedback capacitor network} -400 -660 0 0 0.4 0.4 {}
C {iopin.sym} -400 -580 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -560 0 0 {name=p2 lab=vss}
C {iopin.sym} -400 -540 0 0 {name=p3 lab=bp}
C {iopin.sym} -400 -520 0 0 {name=p4 lab=bn}
C {iopin.sym} -400 -500 0 0 {name=p5 lab=xp}
C {iopin.sym} -400 -480 0 0 {name=p6 lab=xn}
C {iopin.sym} -400 -460 0 0 {name=p7 lab=outp}
C {iopin.sym} -400 -440 0 0 {name=p8 lab=outn}
C {ipin.sym} -400 -420 0 0 {name=p9 lab=vcmi}
C {ipin.sym} -400 -400 0 0 {name=p10 lab=vcmo}
C {ipin.sym} -400 -380 0 0 {name=p11 lab=p1}
C {ipin.sym} -400 -360 0 0 {name=p12 lab=p1b}
C {ipin.sym} -400 -340 0 0 {name=p13 lab=p1p}
C {ipin.sym} -400 -320 0 0 {name=p14 lab=p1pb}
C {ipin.sym} -400 -300 0 0 {name=p15 lab=p2}
C {ipin.sym} -400 -280 0 0 {name=p16 lab=p2b}
C {ipin.sym} -400 -260 0 0 {name=p17 lab=x8}
C {ipin.sym} -400 -240 0 0 {name=p18 lab=x8b}
T {Cs and Cf, p side} -100 -650 0 0 0.2 0.2 {}
T {separate Cu instances (14.1 um square, 300 fF) for matching, top plate c0 on the summing node} -100 -630 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 -560 0 0 {name=Csp0 model=cap_cmim w=14.1u l=14.1u m=1 spiceprefix=X}
C {lab_pin.sym} 0 -590 0 1 {name=l19 lab=xp}
C {lab_pin.sym} 0 -530 0 1 {name=l20 lab=bp}
C {sg13g2_pr/cap_cmim.sym} 80 -560 0 0 {name=Csp1 model=cap_cmim w=14.1u l=14.1u m=1 spiceprefix=X}
C {lab_pin.sym} 80 -590 0 1 {name=l21 lab=xp}
C {lab_pin.sym} 80 -530 0 1 {name=l22 lab=bp}
C {sg13g2_pr/cap_cmim.sym} 160 -560 0 0 {name=Csp2 model=cap_cmim w=14.1u l=14.1u m=1 spiceprefix=X}
C {lab_pin.sym} 160 -590 0 1 {name=l23 lab=xp}
C {lab_pin.sym} 160 -530 0 1 {name=l24 lab=bp}
C {sg13g2_pr/cap_cmim.sym} 240 -560 0 0 {name=Csp3 model=cap_cmim w=14.1u l=14.1u m=1 spiceprefix=X}
C {lab_pin.sym} 240 -590 0 1 {name=l25 lab=xp}
C {lab_pin.sym} 240 -530 0 1 {name=l26 lab=bp}
C {sg13g2_pr/cap_cmim.sym} 320 -560 0 0 {name=Csp4 model=cap_cmim w=14.1u l=14.1u m=1 spiceprefix=X}
C {lab_pin.sym} 320 -590 0 1 {name=l27 lab=xp}
C {lab_pin.sym} 320 -530 0 1 {name=l28 lab=bp}
C {sg13g2_pr/cap_cmim.sym} 400 -560 0 0 {name=Csp5 model=cap_cmim w=14.1u l=14.1u m=1 spiceprefix=X}
C {lab_pin.sym} 400 -590 0 1 {name=l29 lab=xp}
C {lab_pin.sym} 400 -530 0 1 {name=l30 lab=bp}
C {sg13g2_pr/cap_cmim.sym} 480 -560 0 0 {name=Csp6 model=cap_cmim w=14.1u l=14.1u m=1 spiceprefix=X}
C {lab_pin.sym} 480 -590 0 1 {name=l31 lab=xp}
C {lab_pin.sym} 480 -530 0 1 {name=l32 lab=bp}
C {sg13g2_pr/cap_cmim.sym} 560 -560 0 0 {name=Csp7 model=cap_cmim w=14.1u l=14.1u m=1 spiceprefix=X}
C {lab_pin.sym} 560 -590 0 1 {name=l33 lab=xp}
C {lab_pin.sym} 560 -530 0 1 {name=l34 lab=bp}
C {sg13g2_pr/cap_cmim.sym} 720 -560 0 0 {name=Cfp model=cap_cmim w=14.1u l=14.1u m=1 spiceprefix=X}
C {lab_pin.sym} 720 -590 0 1 {name=l35 lab=xp}
C {lab_pin.sym} 720 -530 0 1 {name=l36 lab=outp}
C {sg13g2_pr/cap_cmim.sym} 880 -560 0 0 {name=Ctp0 model=cap_cmim w=14.1u l=14.1u m=1 spiceprefix=X}
C {lab_pin.sym} 880 -590 0 1 {name=l37 lab=tpp}
C {lab_pin.sym} 880 -530 0 1 {name=l38 lab=bop}
C {sg13g2_pr/cap_cmim.sym} 960 -560 0 0 {name=Ctp1 model=cap_cmim w=14.1u l=14.1u m=1 spiceprefix=X}
C {lab_pin.sym} 960 -590 0 1 {name=l39 lab=tpp}
C {lab_pin.sym} 960 -530 0 1 {name=l40 lab=bop}
C {sg13g2_pr/cap_cmim.sym} 1040 -560 0 0 {name=Ctp2 model=cap_cmim w=14.1u l=14.1u m=1 spiceprefix=X}
C {lab_pin.sym} 1040 -590 0 1 {name=l41 lab=tpp}
C {lab_pin.sym} 1040 -530 0 1 {name=l42 lab=bop}
T {Cs, 8 unit instances} 0 -510 0 0 0.2 0.2 {}
T {Cf, 1 unit} 700 -510 0 0 0.2 0.2 {}
T {x2 section, 3 units} 880 -510 0 0 0.2 0.2 {}
T {Cs and Cf, n side} -100 -450 0 0 0.2 0.2 {}
T {separate Cu instances (14.1 um square, 300 fF) for matching, top plate c0 on the summing node} -100 -430 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 -360 0 0 {name=Csn0 model=cap_cmim w=14.1u l=14.1u m=1 spiceprefix=X}
C {lab_pin.sym} 0 -390 0 1 {name=l43 lab=xn}
C {lab_pin.sym} 0 -330 0 1 {name=l44 lab=bn}
C {sg13g2_pr/cap_cmim.sym} 80 -360 0 0 {name=Csn1 model=cap_cmim w=14.1u l=14.1u m=1 spiceprefix=X}
C {lab_pin.sym} 80 -390 0 1 {name=l45 lab=xn}
C {lab_pin.sym} 80 -330 0 1 {name=l46 lab=bn}
C {sg13g2_pr/cap_cmim.sym} 160 -360 0 0 {name=Csn2 model=cap_cmim w=14.1u l=14.1u m=1 spiceprefix=X}
C {lab_pin.sym} 160 -390 0 1 {name=l47 lab=xn}
C {lab_pin.sym} 160 -330 0 1 {name=l48 lab=bn}
C {sg13g2_pr/cap_cmim.sym} 240 -360 0 0 {name=Csn3 model=cap_cmim w=14.1u l=14.1u m=1 spiceprefix=X}
C {lab_pin.sym} 240 -390 0 1 {name=l49 lab=xn}
C {lab_pin.sym} 240 -330 0 1 {name=l50 lab=bn}
C {sg13g2_pr/cap_cmim.sym} 320 -360 0 0 {name=Csn4 model=cap_cmim w=14.1u l=14.1u m=1 spiceprefix=X}
C {lab_pin.sym} 320 -390 0 1 {name=l51 lab=xn}
C {lab_pin.sym} 320 -330 0 1 {name=l52 lab=bn}
C {sg13g2_pr/cap_cmim.sym} 400 -360 0 0 {name=Csn5 model=cap_cmim w=14.1u l=14.1u m=1 spiceprefix=X}
C {lab_pin.sym} 400 -390 0 1 {name=l53 lab=xn}
C {lab_pin.sym} 400 -330 0 1 {name=l54 lab=bn}
C {sg13g2_pr/cap_cmim.sym} 480 -360 0 0 {name=Csn6 model=cap_cmim w=14.1u l=14.1u m=1 spiceprefix=X}
C {lab_pin.sym} 480 -390 0 1 {name=l55 lab=xn}
C {lab_pin.sym} 480 -330 0 1 {name=l56 lab=bn}
C {sg13g2_pr/cap_cmim.sym} 560 -360 0 0 {name=Csn7 model=cap_cmim w=14.1u l=14.1u m=1 spiceprefix=X}
C {lab_pin.sym} 560 -390 0 1 {name=l57 lab=xn}
C {lab_pin.sym} 560 -330 0 1 {name=l58 lab=bn}
C {sg13g2_pr/cap_cmim.sym} 720 -360 0 0 {name=Cfn model=cap_cmim w=14.1u l=14.1u m=1 spiceprefix=X}
C {lab_pin.sym} 720 -390 0 1 {name=l59 lab=xn}
C {lab_pin.sym} 720 -330 0 1 {name=l60 lab=outn}
C {sg13g2_pr/cap_cmim.sym} 880 -360 0 0 {name=Ctn0 model=cap_cmim w=14.1u l=14.1u m=1 spiceprefix=X}
C {lab_pin.sym} 880 -390 0 1 {name=l61 lab=tpn}
C {lab_pin.sym} 880 -330 0 1 {name=l62 lab=bon}
C {sg13g2_pr/cap_cmim.sym} 960 -360 0 0 {name=Ctn1 model=cap_cmim w=14.1u l=14.1u m=1 spiceprefix=X}
C {lab_pin.sym} 960 -390 0 1 {name=l63 lab=tpn}
C {lab_pin.sym} 960 -330 0 1 {name=l64 lab=bon}
C {sg13g2_pr/cap_cmim.sym} 1040 -360 0 0 {name=Ctn2 model=cap_cmim w=14.1u l=14.1u m=1 spiceprefix=X}
C {lab_pin.sym} 1040 -390 0 1 {name=l65 lab=tpn}
C {lab_pin.sym} 1040 -330 0 1 {name=l66 lab=bon}
T {Cs, 8 unit instances} 0 -310 0 0 0.2 0.2 {}
T {Cf, 1 unit} 700 -310 0 0 0.2 0.2 {}
T {x2 section, 3 units} 880 -310 0 0 0.2 0.2 {}
T {range T-switches, p side} 1240 -660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 -560 0 0 {name=Mtxp l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 -590 0 1 {name=l67 lab=xp}
C {lab_pin.sym} 1280 -560 0 0 {name=l68 lab=r8b}
C {lab_pin.sym} 1320 -530 0 1 {name=l69 lab=tpp}
C {lab_pin.sym} 1320 -560 0 1 {name=l70 lab=vss}
T {800 ohm, one junction on the summing node} 1360 -570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 -410 0 0 {name=Mtvp l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 -440 0 1 {name=l71 lab=tpp}
C {lab_pin.sym} 1280 -410 0 0 {name=l72 lab=r8}
C {lab_pin.sym} 1320 -380 0 1 {name=l73 lab=vcmi}
C {lab_pin.sym} 1320 -410 0 1 {name=l74 lab=vss}
T {parking only} 1360 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 -260 0 0 {name=Mbonp l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 -290 0 1 {name=l75 lab=bop}
C {lab_pin.sym} 1280 -260 0 0 {name=l76 lab=r8b}
C {lab_pin.sym} 1320 -230 0 1 {name=l77 lab=outp}
C {lab_pin.sym} 1320 -260 0 1 {name=l78 lab=vss}
T {output swings 0.7 to 1.7 V} 1360 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 -110 0 0 {name=Mbopp l=0.4u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 -140 0 1 {name=l79 lab=outp}
C {lab_pin.sym} 1280 -110 0 0 {name=l80 lab=r8}
C {lab_pin.sym} 1320 -80 0 1 {name=l81 lab=bop}
C {lab_pin.sym} 1320 -110 0 1 {name=l82 lab=vdd}
T {helps above 1.5 V} 1360 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 40 0 0 {name=Mbvp l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 10 0 1 {name=l83 lab=bop}
C {lab_pin.sym} 1280 40 0 0 {name=l84 lab=r8}
C {lab_pin.sym} 1320 70 0 1 {name=l85 lab=vcmo}
C {lab_pin.sym} 1320 40 0 1 {name=l86 lab=vss}
T {parking only} 1360 30 0 0 0.2 0.2 {}
T {range T-switches, n side} 1940 -660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 -560 0 0 {name=Mtxn l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -590 0 1 {name=l87 lab=xn}
C {lab_pin.sym} 1980 -560 0 0 {name=l88 lab=r8b}
C {lab_pin.sym} 2020 -530 0 1 {name=l89 lab=tpn}
C {lab_pin.sym} 2020 -560 0 1 {name=l90 lab=vss}
T {800 ohm, one junction on the summing node} 2060 -570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 -410 0 0 {name=Mtvn l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -440 0 1 {name=l91 lab=tpn}
C {lab_pin.sym} 1980 -410 0 0 {name=l92 lab=r8}
C {lab_pin.sym} 2020 -380 0 1 {name=l93 lab=vcmi}
C {lab_pin.sym} 2020 -410 0 1 {name=l94 lab=vss}
T {parking only} 2060 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 -260 0 0 {name=Mbonn l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -290 0 1 {name=l95 lab=bon}
C {lab_pin.sym} 1980 -260 0 0 {name=l96 lab=r8b}
C {lab_pin.sym} 2020 -230 0 1 {name=l97 lab=outn}
C {lab_pin.sym} 2020 -260 0 1 {name=l98 lab=vss}
T {output swings 0.7 to 1.7 V} 2060 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 -110 0 0 {name=Mbopn l=0.4u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 -140 0 1 {name=l99 lab=outn}
C {lab_pin.sym} 1980 -110 0 0 {name=l100 lab=r8}
C {lab_pin.sym} 2020 -80 0 1 {name=l101 lab=bon}
C {lab_pin.sym} 2020 -110 0 1 {name=l102 lab=vdd}
T {helps above 1.5 V} 2060 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 40 0 0 {name=Mbvn l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 10 0 1 {name=l103 lab=bon}
C {lab_pin.sym} 1980 40 0 0 {name=l104 lab=r8}
C {lab_pin.sym} 2020 70 0 1 {name=l105 lab=vcmo}
C {lab_pin.sym} 2020 40 0 1 {name=l106 lab=vss}
T {parking only} 2060 30 0 0 0.2 0.2 {}
T {top-plate reset S2, opens first on p1p} -200 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -200 -60 0 0 {name=Ms2np l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -180 -90 0 1 {name=l107 lab=xp}
C {lab_pin.sym} -220 -60 0 0 {name=l108 lab=p1p}
C {lab_pin.sym} -180 -30 0 1 {name=l109 lab=vcmi}
C {lab_pin.sym} -180 -60 0 1 {name=l110 lab=vss}
T {2.3 kohm at 1.6 V and 125 C} -140 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -200 90 0 0 {name=Ms2pp l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -180 60 0 1 {name=l111 lab=vcmi}
C {lab_pin.sym} -220 90 0 0 {name=l112 lab=p1pb}
C {lab_pin.sym} -180 120 0 1 {name=l113 lab=xp}
C {lab_pin.sym} -180 90 0 1 {name=l114 lab=vdd}
T {halves Ron at 125 C} -140 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 250 -60 0 0 {name=Ms2nn l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 270 -90 0 1 {name=l115 lab=xn}
C {lab_pin.sym} 230 -60 0 0 {name=l116 lab=p1p}
C {lab_pin.sym} 270 -30 0 1 {name=l117 lab=vcmi}
C {lab_pin.sym} 270 -60 0 1 {name=l118 lab=vss}
T {mirror of xp side, injection cancels} 310 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 250 90 0 0 {name=Ms2pn l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 270 60 0 1 {name=l119 lab=vcmi}
C {lab_pin.sym} 230 90 0 0 {name=l120 lab=p1pb}
C {lab_pin.sym} 270 120 0 1 {name=l121 lab=xn}
C {lab_pin.sym} 270 90 0 1 {name=l122 lab=vdd}
T {mirror of xp side} 310 80 0 0 0.2 0.2 {}
T {bottom-plate short S3} 650 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 750 -60 0 0 {name=Ms3n l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 770 -90 0 1 {name=l123 lab=bp}
C {lab_pin.sym} 730 -60 0 0 {name=l124 lab=p2}
C {lab_pin.sym} 770 -30 0 1 {name=l125 lab=bn}
C {lab_pin.sym} 770 -60 0 1 {name=l126 lab=vss}
T {bottom plates 0.25 to 1.75 V} 810 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 750 90 0 0 {name=Ms3p l=0.4u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 770 60 0 1 {name=l127 lab=bp}
C {lab_pin.sym} 730 90 0 0 {name=l128 lab=p2b}
C {lab_pin.sym} 770 120 0 1 {name=l129 lab=bn}
C {lab_pin.sym} 770 90 0 1 {name=l130 lab=vdd}
T {takes over above 1.5 V} 810 80 0 0 0.2 0.2 {}
T {output short S5} 2650 -660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2750 -560 0 0 {name=Ms5n l=0.45u w=24u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2770 -590 0 1 {name=l131 lab=outp}
C {lab_pin.sym} 2730 -560 0 0 {name=l132 lab=p1}
C {lab_pin.sym} 2770 -530 0 1 {name=l133 lab=outn}
C {lab_pin.sym} 2770 -560 0 1 {name=l134 lab=vss}
T {with Ms5p 95 ohm at tt, gm R 0.14} 2810 -570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2750 -410 0 0 {name=Ms5p l=0.4u w=24u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2770 -440 0 1 {name=l135 lab=outp}
C {lab_pin.sym} 2730 -410 0 0 {name=l136 lab=p1b}
C {lab_pin.sym} 2770 -380 0 1 {name=l137 lab=outn}
C {lab_pin.sym} 2770 -410 0 1 {name=l138 lab=vdd}
T {pulls an output down from 1.7 V} 2810 -420 0 0 0.2 0.2 {}
T {range latch, inputs pass on p1, cross-coupled hold on p1b} -100 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 330 0 0 {name=Mpin8e l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 300 0 1 {name=l139 lab=vdd}
C {lab_pin.sym} -20 330 0 0 {name=l140 lab=p1b}
C {lab_pin.sym} 20 360 0 1 {name=l141 lab=in8_p}
C {lab_pin.sym} 20 330 0 1 {name=l142 lab=vdd}
T {logic, P 2x N} 60 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 480 0 0 {name=Mpin8 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 450 0 1 {name=l143 lab=in8_p}
C {lab_pin.sym} -20 480 0 0 {name=l144 lab=x8}
C {lab_pin.sym} 20 510 0 1 {name=l145 lab=lat8b}
C {lab_pin.sym} 20 480 0 1 {name=l146 lab=vdd}
T {logic, P 2x N} 60 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 630 0 0 {name=Mnin8 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 600 0 1 {name=l147 lab=lat8b}
C {lab_pin.sym} -20 630 0 0 {name=l148 lab=x8}
C {lab_pin.sym} 20 660 0 1 {name=l149 lab=in8_n}
C {lab_pin.sym} 20 630 0 1 {name=l150 lab=vss}
T {logic} 60 620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 780 0 0 {name=Mnin8e l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 750 0 1 {name=l151 lab=in8_n}
C {lab_pin.sym} -20 780 0 0 {name=l152 lab=p1}
C {lab_pin.sym} 20 810 0 1 {name=l153 lab=vss}
C {lab_pin.sym} 20 780 0 1 {name=l154 lab=vss}
T {logic} 60 770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 330 0 0 {name=Mpin8be l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 300 0 1 {name=l155 lab=vdd}
C {lab_pin.sym} 280 330 0 0 {name=l156 lab=p1b}
C {lab_pin.sym} 320 360 0 1 {name=l157 lab=in8b_p}
C {lab_pin.sym} 320 330 0 1 {name=l158 lab=vdd}
T {logic, P 2x N} 360 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 480 0 0 {name=Mpin8b l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 450 0 1 {name=l159 lab=in8b_p}
C {lab_pin.sym} 280 480 0 0 {name=l160 lab=x8b}
C {lab_pin.sym} 320 510 0 1 {name=l161 lab=lat8}
C {lab_pin.sym} 320 480 0 1 {name=l162 lab=vdd}
T {logic, P 2x N} 360 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 630 0 0 {name=Mnin8b l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 600 0 1 {name=l163 lab=lat8}
C {lab_pin.sym} 280 630 0 0 {name=l164 lab=x8b}
C {lab_pin.sym} 320 660 0 1 {name=l165 lab=in8b_n}
C {lab_pin.sym} 320 630 0 1 {name=l166 lab=vss}
T {logic} 360 620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 780 0 0 {name=Mnin8be l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 750 0 1 {name=l167 lab=in8b_n}
C {lab_pin.sym} 280 780 0 0 {name=l168 lab=p1}
C {lab_pin.sym} 320 810 0 1 {name=l169 lab=vss}
C {lab_pin.sym} 320 780 0 1 {name=l170 lab=vss}
T {logic} 360 770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 330 0 0 {name=Mphold8be l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 300 0 1 {name=l171 lab=vdd}
C {lab_pin.sym} 580 330 0 0 {name=l172 lab=p1}
C {lab_pin.sym} 620 360 0 1 {name=l173 lab=hold8b_p}
C {lab_pin.sym} 620 330 0 1 {name=l174 lab=vdd}
T {logic, P 2x N} 660 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 480 0 0 {name=Mphold8b l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 450 0 1 {name=l175 lab=hold8b_p}
C {lab_pin.sym} 580 480 0 0 {name=l176 lab=lat8}
C {lab_pin.sym} 620 510 0 1 {name=l177 lab=lat8b}
C {lab_pin.sym} 620 480 0 1 {name=l178 lab=vdd}
T {logic, P 2x N} 660 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 630 0 0 {name=Mnhold8b l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 600 0 1 {name=l179 lab=lat8b}
C {lab_pin.sym} 580 630 0 0 {name=l180 lab=lat8}
C {lab_pin.sym} 620 660 0 1 {name=l181 lab=hold8b_n}
C {lab_pin.sym} 620 630 0 1 {name=l182 lab=vss}
T {logic} 660 620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 780 0 0 {name=Mnhold8be l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 750 0 1 {name=l183 lab=hold8b_n}
C {lab_pin.sym} 580 780 0 0 {name=l184 lab=p1b}
C {lab_pin.sym} 620 810 0 1 {name=l185 lab=vss}
C {lab_pin.sym} 620 780 0 1 {name=l186 lab=vss}
T {logic} 660 770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 330 0 0 {name=Mphold8e l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 300 0 1 {name=l187 lab=vdd}
C {lab_pin.sym} 880 330 0 0 {name=l188 lab=p1}
C {lab_pin.sym} 920 360 0 1 {name=l189 lab=hold8_p}
C {lab_pin.sym} 920 330 0 1 {name=l190 lab=vdd}
T {logic, P 2x N} 960 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 480 0 0 {name=Mphold8 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 450 0 1 {name=l191 lab=hold8_p}
C {lab_pin.sym} 880 480 0 0 {name=l192 lab=lat8b}
C {lab_pin.sym} 920 510 0 1 {name=l193 lab=lat8}
C {lab_pin.sym} 920 480 0 1 {name=l194 lab=vdd}
T {logic, P 2x N} 960 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 630 0 0 {name=Mnhold8 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 600 0 1 {name=l195 lab=lat8}
C {lab_pin.sym} 880 630 0 0 {name=l196 lab=lat8b}
C {lab_pin.sym} 920 660 0 1 {name=l197 lab=hold8_n}
C {lab_pin.sym} 920 630 0 1 {name=l198 lab=vss}
T {logic} 960 620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 780 0 0 {name=Mnhold8e l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 750 0 1 {name=l199 lab=hold8_n}
C {lab_pin.sym} 880 780 0 0 {name=l200 lab=p1b}
C {lab_pin.sym} 920 810 0 1 {name=l201 lab=vss}
C {lab_pin.sym} 920 780 0 1 {name=l202 lab=vss}
T {logic} 960 770 0 0 0.2 0.2 {}
T {range drivers to the T-switch gates} 1300 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 330 0 0 {name=Mpdr8 l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 300 0 1 {name=l203 lab=vdd}
C {lab_pin.sym} 1280 330 0 0 {name=l204 lab=lat8b}
C {lab_pin.sym} 1320 360 0 1 {name=l205 lab=r8}
C {lab_pin.sym} 1320 330 0 1 {name=l206 lab=vdd}
T {1 ns edges into 50 fF} 1360 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 480 0 0 {name=Mndr8 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 450 0 1 {name=l207 lab=r8}
C {lab_pin.sym} 1280 480 0 0 {name=l208 lab=lat8b}
C {lab_pin.sym} 1320 510 0 1 {name=l209 lab=vss}
C {lab_pin.sym} 1320 480 0 1 {name=l210 lab=vss}
T {1 ns edges into 50 fF} 1360 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 330 0 0 {name=Mpdr8b l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 300 0 1 {name=l211 lab=vdd}
C {lab_pin.sym} 1580 330 0 0 {name=l212 lab=lat8}
C {lab_pin.sym} 1620 360 0 1 {name=l213 lab=r8b}
C {lab_pin.sym} 1620 330 0 1 {name=l214 lab=vdd}
T {1 ns edges into 50 fF} 1660 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 480 0 0 {name=Mndr8b l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 450 0 1 {name=l215 lab=r8b}
C {lab_pin.sym} 1580 480 0 0 {name=l216 lab=lat8}
C {lab_pin.sym} 1620 510 0 1 {name=l217 lab=vss}
C {lab_pin.sym} 1620 480 0 1 {name=l218 lab=vss}
T {1 ns edges into 50 fF} 1660 470 0 0 0.2 0.2 {}
T {wire loads} 1900 230 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1900 330 0 0 {name=Cwxp model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1900 300 0 1 {name=l219 lab=xp}
C {lab_pin.sym} 1900 360 0 1 {name=l220 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1980 330 0 0 {name=Cwxn model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1980 300 0 1 {name=l221 lab=xn}
C {lab_pin.sym} 1980 360 0 1 {name=l222 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2060 330 0 0 {name=Cwbp model=cparasitic C=120f spiceprefix=X}
C {lab_pin.sym} 2060 300 0 1 {name=l223 lab=bp}
C {lab_pin.sym} 2060 360 0 1 {name=l224 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2140 330 0 0 {name=Cwbn model=cparasitic C=120f spiceprefix=X}
C {lab_pin.sym} 2140 300 0 1 {name=l225 lab=bn}
C {lab_pin.sym} 2140 360 0 1 {name=l226 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2220 330 0 0 {name=Cwoutp model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 2220 300 0 1 {name=l227 lab=outp}
C {lab_pin.sym} 2220 360 0 1 {name=l228 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1900 480 0 0 {name=Cwoutn model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1900 450 0 1 {name=l229 lab=outn}
C {lab_pin.sym} 1900 510 0 1 {name=l230 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1980 480 0 0 {name=Cwtpp model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1980 450 0 1 {name=l231 lab=tpp}
C {lab_pin.sym} 1980 510 0 1 {name=l232 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2060 480 0 0 {name=Cwtpn model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 2060 450 0 1 {name=l233 lab=tpn}
C {lab_pin.sym} 2060 510 0 1 {name=l234 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2140 480 0 0 {name=Cwbop model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 2140 450 0 1 {name=l235 lab=bop}
C {lab_pin.sym} 2140 510 0 1 {name=l236 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2220 480 0 0 {name=Cwbon model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 2220 450 0 1 {name=l237 lab=bon}
C {lab_pin.sym} 2220 510 0 1 {name=l238 lab=vss}
T {bp, bn carry the MIM bottom-plate estimate, 5% of Cs} 1900 630 0 0 0.2 0.2 {}
