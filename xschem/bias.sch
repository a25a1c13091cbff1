v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Bias} -200 -560 0 0 0.5 0.5 {}
C {iopin.sym} -120 -300 0 0 {name=p1 lab=vdd}
C {iopin.sym} -120 -280 0 0 {name=p2 lab=vss}
C {ipin.sym} -120 -260 0 0 {name=p3 lab=pd}
C {ipin.sym} -120 -240 0 0 {name=p4 lab=pdb}
C {ipin.sym} -120 -220 0 0 {name=p5 lab=fast}
C {ipin.sym} -120 -200 0 0 {name=p6 lab=fastb}
C {opin.sym} -120 -180 0 0 {name=p7 lab=ibmain}
C {opin.sym} -120 -160 0 0 {name=p8 lab=ibauxn}
C {opin.sym} -120 -140 0 0 {name=p9 lab=ibauxp}
C {opin.sym} -120 -120 0 0 {name=p10 lab=ibcm}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -600 0 0 {name=MP3 l=8u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -630 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 -570 0 0 {name=l2 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 380 -600 0 1 {name=l3 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 420 -600 0 0 {name=l4 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -400 0 0 {name=MP4 l=8u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -430 0 0 {name=l5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 -370 0 0 {name=l6 sig_type=std_logic lab=ncore}
C {lab_pin.sym} 380 -400 0 1 {name=l7 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 420 -400 0 0 {name=l8 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 -200 0 0 {name=MN1 l=4u w=20u ng=5 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -230 0 0 {name=l9 sig_type=std_logic lab=ncore}
C {lab_pin.sym} 420 -170 0 0 {name=l10 sig_type=std_logic lab=na}
C {lab_pin.sym} 380 -200 0 1 {name=l11 sig_type=std_logic lab=ncore}
C {lab_pin.sym} 420 -200 0 0 {name=l12 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 0 0 0 {name=MN2 l=4u w=20u ng=5 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l13 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 420 30 0 0 {name=l14 sig_type=std_logic lab=nb}
C {lab_pin.sym} 380 0 0 1 {name=l15 sig_type=std_logic lab=ncore}
C {lab_pin.sym} 420 0 0 0 {name=l16 sig_type=std_logic lab=vss}
C {sg13g2_pr/pnpMPA.sym} 400 200 0 0 {name=Q1 model=pnpMPA spiceprefix=X w=2.0e-6 l=2.0e-6 m=1}
C {lab_pin.sym} 420 170 0 0 {name=l17 sig_type=std_logic lab=na}
C {lab_pin.sym} 420 230 0 0 {name=l18 sig_type=std_logic lab=vss}
C {lab_pin.sym} 380 200 0 1 {name=l19 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 400 400 0 0 {name=R3A w=1u l=973u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 370 0 0 {name=l20 sig_type=std_logic lab=na}
C {lab_pin.sym} 400 430 0 0 {name=l21 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 400 600 0 0 {name=R2 w=1u l=152u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 570 0 0 {name=l22 sig_type=std_logic lab=nb}
C {lab_pin.sym} 400 630 0 0 {name=l23 sig_type=std_logic lab=nq}
C {sg13g2_pr/pnpMPA.sym} 400 800 0 0 {name=Q2 model=pnpMPA spiceprefix=X w=2.0e-6 l=2.0e-6 m=24}
C {lab_pin.sym} 420 770 0 0 {name=l24 sig_type=std_logic lab=nq}
C {lab_pin.sym} 420 830 0 0 {name=l25 sig_type=std_logic lab=vss}
C {lab_pin.sym} 380 800 0 1 {name=l26 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 400 1000 0 0 {name=R3B w=1u l=973u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 970 0 0 {name=l27 sig_type=std_logic lab=nb}
C {lab_pin.sym} 400 1030 0 0 {name=l28 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 1200 0 0 {name=MP13 l=8u w=18.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1170 0 0 {name=l29 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 1230 0 0 {name=l30 sig_type=std_logic lab=ngate}
C {lab_pin.sym} 380 1200 0 1 {name=l31 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 420 1200 0 0 {name=l32 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 1400 0 0 {name=MN14 l=4u w=20u ng=5 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1370 0 0 {name=l33 sig_type=std_logic lab=ngate}
C {lab_pin.sym} 420 1430 0 0 {name=l34 sig_type=std_logic lab=vss}
C {lab_pin.sym} 380 1400 0 1 {name=l35 sig_type=std_logic lab=ngate}
C {lab_pin.sym} 420 1400 0 0 {name=l36 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 600 0 0 {name=MP9 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 740 570 0 0 {name=l55 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 740 630 0 0 {name=l56 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 700 600 0 1 {name=l57 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 740 600 0 0 {name=l58 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 800 0 0 {name=MN10 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 740 770 0 0 {name=l59 sig_type=std_logic lab=ngate}
C {lab_pin.sym} 740 830 0 0 {name=l60 sig_type=std_logic lab=vss}
C {lab_pin.sym} 700 800 0 1 {name=l61 sig_type=std_logic lab=pd}
C {lab_pin.sym} 740 800 0 0 {name=l62 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 1000 0 0 {name=MN15 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 740 970 0 0 {name=l63 sig_type=std_logic lab=ncore}
C {lab_pin.sym} 740 1030 0 0 {name=l64 sig_type=std_logic lab=vss}
C {lab_pin.sym} 700 1000 0 1 {name=l65 sig_type=std_logic lab=pd}
C {lab_pin.sym} 740 1000 0 0 {name=l66 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 1200 0 0 {name=MN11 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 740 1170 0 0 {name=l67 sig_type=std_logic lab=ngate}
C {lab_pin.sym} 740 1230 0 0 {name=l68 sig_type=std_logic lab=nfast}
C {lab_pin.sym} 700 1200 0 1 {name=l69 sig_type=std_logic lab=fast}
C {lab_pin.sym} 740 1200 0 0 {name=l70 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 -400 0 0 {name=MN12 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 -430 0 0 {name=l71 sig_type=std_logic lab=nfast}
C {lab_pin.sym} 1060 -370 0 0 {name=l72 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 -400 0 1 {name=l73 sig_type=std_logic lab=fastb}
C {lab_pin.sym} 1060 -400 0 0 {name=l74 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1360 -400 0 0 {name=MS_ibmain l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 -430 0 0 {name=l75 sig_type=std_logic lab=ibmain}
C {lab_pin.sym} 1380 -370 0 0 {name=l76 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1340 -400 0 1 {name=l77 sig_type=std_logic lab=ngate}
C {lab_pin.sym} 1380 -400 0 0 {name=l78 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1360 -200 0 0 {name=MF_ibmain l=4u w=36u ng=9 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 -230 0 0 {name=l79 sig_type=std_logic lab=ibmain}
C {lab_pin.sym} 1380 -170 0 0 {name=l80 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1340 -200 0 1 {name=l81 sig_type=std_logic lab=nfast}
C {lab_pin.sym} 1380 -200 0 0 {name=l82 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1360 0 0 0 {name=MS_ibauxn l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 -30 0 0 {name=l83 sig_type=std_logic lab=ibauxn}
C {lab_pin.sym} 1380 30 0 0 {name=l84 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1340 0 0 1 {name=l85 sig_type=std_logic lab=ngate}
C {lab_pin.sym} 1380 0 0 0 {name=l86 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1360 200 0 0 {name=MF_ibauxn l=4u w=36u ng=9 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 170 0 0 {name=l87 sig_type=std_logic lab=ibauxn}
C {lab_pin.sym} 1380 230 0 0 {name=l88 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1340 200 0 1 {name=l89 sig_type=std_logic lab=nfast}
C {lab_pin.sym} 1380 200 0 0 {name=l90 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1360 400 0 0 {name=MS_ibauxp l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 370 0 0 {name=l91 sig_type=std_logic lab=ibauxp}
C {lab_pin.sym} 1380 430 0 0 {name=l92 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1340 400 0 1 {name=l93 sig_type=std_logic lab=ngate}
C {lab_pin.sym} 1380 400 0 0 {name=l94 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1360 600 0 0 {name=MF_ibauxp l=4u w=36u ng=9 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 570 0 0 {name=l95 sig_type=std_logic lab=ibauxp}
C {lab_pin.sym} 1380 630 0 0 {name=l96 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1340 600 0 1 {name=l97 sig_type=std_logic lab=nfast}
C {lab_pin.sym} 1380 600 0 0 {name=l98 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1360 800 0 0 {name=MS_ibcm l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 770 0 0 {name=l99 sig_type=std_logic lab=ibcm}
C {lab_pin.sym} 1380 830 0 0 {name=l100 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1340 800 0 1 {name=l101 sig_type=std_logic lab=ngate}
C {lab_pin.sym} 1380 800 0 0 {name=l102 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1360 1000 0 0 {name=MF_ibcm l=4u w=36u ng=9 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 970 0 0 {name=l103 sig_type=std_logic lab=ibcm}
C {lab_pin.sym} 1380 1030 0 0 {name=l104 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1340 1000 0 1 {name=l105 sig_type=std_logic lab=nfast}
C {lab_pin.sym} 1380 1000 0 0 {name=l106 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1680 -400 0 0 {name=C_ibmain model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1680 -430 0 0 {name=l107 sig_type=std_logic lab=ibmain}
C {lab_pin.sym} 1680 -370 0 0 {name=l108 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1680 -200 0 0 {name=C_ibauxn model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1680 -230 0 0 {name=l109 sig_type=std_logic lab=ibauxn}
C {lab_pin.sym} 1680 -170 0 0 {name=l110 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1680 0 0 0 {name=C_ibauxp model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1680 -30 0 0 {name=l111 sig_type=std_logic lab=ibauxp}
C {lab_pin.sym} 1680 30 0 0 {name=l112 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1680 200 0 0 {name=C_ibcm model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1680 170 0 0 {name=l113 sig_type=std_logic lab=ibcm}
C {lab_pin.sym} 1680 230 0 0 {name=l114 sig_type=std_logic lab=vss}
T {8u long, halves the supply sensitivity of the core} 460 -560 0 0 0.2 0.2 {}
T {matches MP3} 460 -360 0 0 0.2 0.2 {}
T {low overdrive at 5 uA, sets na} 460 -160 0 0 0.2 0.2 {}
T {equals MN1, so nb follows na} 460 40 0 0 0.2 0.2 {}
T {1 unit, its vbe gives the falling share} 460 240 0 0 0.2 0.2 {}
T {973 squares, vbe/R, the falling share} 460 440 0 0 0.2 0.2 {}
T {152 squares, vt ln 24 over R2, the rising share} 460 640 0 0 0.2 0.2 {}
T {24 units of Q1} 460 840 0 0 0.2 0.2 {}
T {matches R3A} 460 1040 0 0 0.2 0.2 {}
T {0.92 of MP3, centres the outputs on nominal} 460 1240 0 0 0.2 0.2 {}
T {5 units of 4u/4u, the output unit is 1/5, 4u long for supply rejection} 460 1440 0 0 0.2 0.2 {}
T {parks pgate at vdd} 780 640 0 0 0.2 0.2 {}
T {parks ngate at vss} 780 840 0 0 0.2 0.2 {}
T {parks ncore at vss} 780 1040 0 0 0.2 0.2 {}
T {passes ngate to the 9-unit gates} 780 1240 0 0 0.2 0.2 {}
T {holds the 9-unit gates off in slow} 1100 -360 0 0 0.2 0.2 {}
T {1 unit, 1 uA} 1420 -360 0 0 0.2 0.2 {}
T {9 units, adds 9 uA in fast} 1420 -160 0 0 0.2 0.2 {}
T {1 unit, 1 uA} 1420 40 0 0 0.2 0.2 {}
T {9 units, adds 9 uA in fast} 1420 240 0 0 0.2 0.2 {}
T {1 unit, 1 uA} 1420 440 0 0 0.2 0.2 {}
T {9 units, adds 9 uA in fast} 1420 640 0 0 0.2 0.2 {}
T {1 unit, 1 uA} 1420 840 0 0 0.2 0.2 {}
T {9 units, adds 9 uA in fast} 1420 1040 0 0 0.2 0.2 {}
T {line to the ota} 1740 -360 0 0 0.2 0.2 {}
T {line to the ota} 1740 -160 0 0 0.2 0.2 {}
T {line to the ota} 1740 40 0 0 0.2 0.2 {}
T {line to the ota} 1740 240 0 0 0.2 0.2 {}
T {The core sums vbe/R3 and vt ln 24/R2 on rppd, so the current goes as 1/R and is nearly flat in temperature.} 1680 400 0 0 0.2 0.2 {}
T {The speed is switched at the output mirrors, so the core and its start-up behave the same in both speeds.} 1680 440 0 0 0.2 0.2 {}
T {The start-up draws current from pgate whenever the core runs below about half its current, and stops once it passes 0.6 to 0.9 of it. It re-arms after any supply dip.} 1680 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 -400 0 0 {name=MP16 l=8u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 740 -430 0 0 {name=l201 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 740 -370 0 0 {name=l202 sig_type=std_logic lab=sense}
C {lab_pin.sym} 700 -400 0 1 {name=l203 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 740 -400 0 0 {name=l204 sig_type=std_logic lab=vdd}
T {equals MP3, copies the core current into the sense resistors} 780 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 720 -200 0 0 {name=RS1 w=1u l=625u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 720 -230 0 0 {name=l205 sig_type=std_logic lab=sense}
C {lab_pin.sym} 720 -170 0 0 {name=l206 sig_type=std_logic lab=nsplit}
T {625 squares, alone trips MN17 at 0.6 to 0.9 of the core current} 780 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1040 200 0 0 {name=RS2 w=1u l=525u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1040 170 0 0 {name=l207 sig_type=std_logic lab=nsplit}
C {lab_pin.sym} 1040 230 0 0 {name=l208 sig_type=std_logic lab=vss}
T {525 squares, with RS1 trips MN17 at 0.3 to 0.5 of it} 1100 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 400 0 0 {name=MN21 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 370 0 0 {name=l209 sig_type=std_logic lab=nsplit}
C {lab_pin.sym} 1060 430 0 0 {name=l210 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 400 0 1 {name=l211 sig_type=std_logic lab=lowi}
C {lab_pin.sym} 1060 400 0 0 {name=l212 sig_type=std_logic lab=vss}
T {shorts RS2 while lowi is high, for hysteresis} 1100 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 0 0 0 {name=MN17 l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 740 -30 0 0 {name=l213 sig_type=std_logic lab=lowi}
C {lab_pin.sym} 740 30 0 0 {name=l214 sig_type=std_logic lab=vss}
C {lab_pin.sym} 700 0 0 1 {name=l215 sig_type=std_logic lab=sense}
C {lab_pin.sym} 740 0 0 0 {name=l216 sig_type=std_logic lab=vss}
T {trips near its threshold, 2u/1u against the weak load} 780 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 200 0 0 {name=MP18 l=20u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 740 170 0 0 {name=l217 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 740 230 0 0 {name=l218 sig_type=std_logic lab=lowi}
C {lab_pin.sym} 700 200 0 1 {name=l219 sig_type=std_logic lab=pd}
C {lab_pin.sym} 740 200 0 0 {name=l220 sig_type=std_logic lab=vdd}
T {20u long, a 1.3 to 3.6 uA load, off in power-down} 780 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 400 0 0 {name=MN19 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 740 370 0 0 {name=l221 sig_type=std_logic lab=lowi}
C {lab_pin.sym} 740 430 0 0 {name=l222 sig_type=std_logic lab=vss}
C {lab_pin.sym} 700 400 0 1 {name=l223 sig_type=std_logic lab=pd}
C {lab_pin.sym} 740 400 0 0 {name=l224 sig_type=std_logic lab=vss}
T {holds lowi low in power-down} 780 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 -200 0 0 {name=MN20 l=10u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 -230 0 0 {name=l225 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 1060 -170 0 0 {name=l226 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 -200 0 1 {name=l227 sig_type=std_logic lab=lowi}
C {lab_pin.sym} 1060 -200 0 0 {name=l228 sig_type=std_logic lab=vss}
T {10u long, limits the start current drawn from pgate} 1100 -160 0 0 0.2 0.2 {}
