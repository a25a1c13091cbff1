v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {PMOS cascode boost, NMOS input} 0 -400 0 0 0.8 0.8 {}
T {PMOS cascode boost, NMOS input} 0 -120 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MAM l=1u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 20 30 0 1 {name=l2 lab=vbna}
C {lab_pin.sym} 20 0 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l4 lab=ibauxp}
T {10 uA into MAN} -60 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 0 0 0 {name=MAN l=2u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l5 lab=vbna}
C {lab_pin.sym} 420 30 0 1 {name=l6 lab=vss}
C {lab_pin.sym} 420 0 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 380 0 0 0 {name=l8 lab=vbna}
T {tail mirror diode} 340 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 0 0 0 {name=MA0 l=2u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l9 lab=tp}
C {lab_pin.sym} 820 30 0 1 {name=l10 lab=vss}
C {lab_pin.sym} 820 0 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 780 0 0 0 {name=l12 lab=vbna}
T {10 uA tail, 1x MAN} 740 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 0 0 0 {name=MA1 l=0.5u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l13 lab=fp1}
C {lab_pin.sym} 1220 30 0 1 {name=l14 lab=tp}
C {lab_pin.sym} 1220 0 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 1180 0 0 0 {name=l16 lab=yp}
T {gm/Id 24, unity gain near 130 MHz} 1140 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 0 0 0 {name=MA2 l=0.5u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 1 {name=l17 lab=fp2}
C {lab_pin.sym} 1620 30 0 1 {name=l18 lab=tp}
C {lab_pin.sym} 1620 0 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 1580 0 0 0 {name=l20 lab=yn}
T {matched to MA1} 1540 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 0 0 0 {name=MA3 l=1u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 2020 30 0 1 {name=l22 lab=fp1}
C {lab_pin.sym} 2020 0 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 1980 0 0 0 {name=l24 lab=ibauxp}
T {10 uA fold, 1x MAD} 1940 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 0 0 0 {name=MA4 l=1u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 -30 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 2420 30 0 1 {name=l26 lab=fp2}
C {lab_pin.sym} 2420 0 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 2380 0 0 0 {name=l28 lab=ibauxp}
T {as MA3} 2340 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2800 0 0 0 {name=MA5 l=0.4u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 -30 0 1 {name=l29 lab=fp1}
C {lab_pin.sym} 2820 30 0 1 {name=l30 lab=gpp}
C {lab_pin.sym} 2820 0 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} 2780 0 0 0 {name=l32 lab=vpcp}
T {fold cascode} 2740 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 260 0 0 {name=MA6 l=0.4u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 1 {name=l33 lab=fp2}
C {lab_pin.sym} 20 290 0 1 {name=l34 lab=gpn}
C {lab_pin.sym} 20 260 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} -20 260 0 0 {name=l36 lab=vpcp}
T {as MA5} -60 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 260 0 0 {name=MA9 l=0.45u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 230 0 1 {name=l37 lab=gpp}
C {lab_pin.sym} 420 290 0 1 {name=l38 lab=ep1}
C {lab_pin.sym} 420 260 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 380 260 0 0 {name=l40 lab=vcp}
T {bottom cascode, gate on vcp} 340 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 260 0 0 {name=MA10 l=0.45u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 230 0 1 {name=l41 lab=gpn}
C {lab_pin.sym} 820 290 0 1 {name=l42 lab=ep2}
C {lab_pin.sym} 820 260 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 780 260 0 0 {name=l44 lab=vcp}
T {as MA9} 740 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 260 0 0 {name=MA7 l=2u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 230 0 1 {name=l45 lab=ep1}
C {lab_pin.sym} 1220 290 0 1 {name=l46 lab=vss}
C {lab_pin.sym} 1220 260 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 1180 260 0 0 {name=l48 lab=kp}
T {5 uA, 1x MD7} 1140 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 260 0 0 {name=MA8 l=2u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 230 0 1 {name=l49 lab=ep2}
C {lab_pin.sym} 1620 290 0 1 {name=l50 lab=vss}
C {lab_pin.sym} 1620 260 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 1580 260 0 0 {name=l52 lab=kp}
T {as MA7} 1540 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 260 0 0 {name=MD5 l=1u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 230 0 1 {name=l53 lab=vdd}
C {lab_pin.sym} 2020 290 0 1 {name=l54 lab=sp1}
C {lab_pin.sym} 2020 260 0 1 {name=l55 lab=vdd}
C {lab_pin.sym} 1980 260 0 0 {name=l56 lab=ibauxp}
T {5 uA sense tail} 1940 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 260 0 0 {name=MD6 l=1u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 230 0 1 {name=l57 lab=vdd}
C {lab_pin.sym} 2420 290 0 1 {name=l58 lab=sp2}
C {lab_pin.sym} 2420 260 0 1 {name=l59 lab=vdd}
C {lab_pin.sym} 2380 260 0 0 {name=l60 lab=ibauxp}
T {5 uA sense tail} 2340 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2800 260 0 0 {name=MD1 l=1u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 230 0 1 {name=l61 lab=sp1}
C {lab_pin.sym} 2820 290 0 1 {name=l62 lab=vss}
C {lab_pin.sym} 2820 260 0 1 {name=l63 lab=vdd}
C {lab_pin.sym} 2780 260 0 0 {name=l64 lab=gpp}
T {output CM sense} 2740 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 520 0 0 {name=MD2 l=1u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 490 0 1 {name=l65 lab=sp1}
C {lab_pin.sym} 20 550 0 1 {name=l66 lab=kp}
C {lab_pin.sym} 20 520 0 1 {name=l67 lab=vdd}
C {lab_pin.sym} -20 520 0 0 {name=l68 lab=vcp}
T {reference side, vcp} -60 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 520 0 0 {name=MD3 l=1u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 490 0 1 {name=l69 lab=sp2}
C {lab_pin.sym} 420 550 0 1 {name=l70 lab=vss}
C {lab_pin.sym} 420 520 0 1 {name=l71 lab=vdd}
C {lab_pin.sym} 380 520 0 0 {name=l72 lab=gpn}
T {output CM sense} 340 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 520 0 0 {name=MD4 l=1u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 490 0 1 {name=l73 lab=sp2}
C {lab_pin.sym} 820 550 0 1 {name=l74 lab=kp}
C {lab_pin.sym} 820 520 0 1 {name=l75 lab=vdd}
C {lab_pin.sym} 780 520 0 0 {name=l76 lab=vcp}
T {reference side, vcp} 740 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 520 0 0 {name=MD7 l=2u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 490 0 1 {name=l77 lab=kp}
C {lab_pin.sym} 1220 550 0 1 {name=l78 lab=vss}
C {lab_pin.sym} 1220 520 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 1180 520 0 0 {name=l80 lab=kp}
T {CM control diode, 1 uA/sq} 1140 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 520 0 0 {name=MAD l=1u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 490 0 1 {name=l81 lab=vdd}
C {lab_pin.sym} 1620 550 0 1 {name=l82 lab=ibauxp}
C {lab_pin.sym} 1620 520 0 1 {name=l83 lab=vdd}
C {lab_pin.sym} 1580 520 0 0 {name=l84 lab=ibauxp}
T {mirror unit} 1540 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 520 0 0 {name=MAR l=1u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 490 0 1 {name=l85 lab=vdd}
C {lab_pin.sym} 2020 550 0 1 {name=l86 lab=ys}
C {lab_pin.sym} 2020 520 0 1 {name=l87 lab=vdd}
C {lab_pin.sym} 1980 520 0 0 {name=l88 lab=ibauxp}
T {10 uA into the replica} 1940 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 520 0 0 {name=MPR l=0.5u w=25u ng=3 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 490 0 1 {name=l89 lab=ys}
C {lab_pin.sym} 2420 550 0 1 {name=l90 lab=vss}
C {lab_pin.sym} 2420 520 0 1 {name=l91 lab=vdd}
C {lab_pin.sym} 2380 520 0 0 {name=l92 lab=vcmo}
T {pair density, ys is the tail less vcmi - vcmo} 2340 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2800 520 0 0 {name=MPC l=0.4u w=12u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 490 0 1 {name=l93 lab=ys}
C {lab_pin.sym} 2820 550 0 1 {name=l94 lab=vcp}
C {lab_pin.sym} 2820 520 0 1 {name=l95 lab=vdd}
C {lab_pin.sym} 2780 520 0 0 {name=l96 lab=vcp}
T {a quarter of MP3 density, lifts yp 50 to 90 mV over ys} 2740 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 780 0 0 {name=MRU l=2u w=2.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 750 0 1 {name=l97 lab=vcp}
C {lab_pin.sym} 20 810 0 1 {name=l98 lab=vss}
C {lab_pin.sym} 20 780 0 1 {name=l99 lab=vss}
C {lab_pin.sym} -20 780 0 0 {name=l100 lab=vbna}
T {5 uA, 0.5x MAN} -60 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 780 0 0 {name=MRT l=2u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 750 0 1 {name=l101 lab=vpcp}
C {lab_pin.sym} 420 810 0 1 {name=l102 lab=vss}
C {lab_pin.sym} 420 780 0 1 {name=l103 lab=vss}
C {lab_pin.sym} 380 780 0 0 {name=l104 lab=vbna}
T {10 uA into MRQ} 340 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 780 0 0 {name=MRQ l=1u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 750 0 1 {name=l105 lab=vdd}
C {lab_pin.sym} 820 810 0 1 {name=l106 lab=vpcp}
C {lab_pin.sym} 820 780 0 1 {name=l107 lab=vdd}
C {lab_pin.sym} 780 780 0 0 {name=l108 lab=vpcp}
T {fold cascode bias, vdd - 1.5 V} 740 840 0 0 0.2 0.2 {}
T {Power-down parking} 0 1220 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1340 0 0 {name=MZP3 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1310 0 1 {name=l113 lab=vdd}
C {lab_pin.sym} 20 1370 0 1 {name=l114 lab=ibauxp}
C {lab_pin.sym} 20 1340 0 1 {name=l115 lab=vdd}
C {lab_pin.sym} -20 1340 0 0 {name=l116 lab=pdb}
T {parks ibauxp at vdd} -60 1400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 1340 0 0 {name=MZP6 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1310 0 1 {name=l117 lab=vdd}
C {lab_pin.sym} 420 1370 0 1 {name=l118 lab=vpcp}
C {lab_pin.sym} 420 1340 0 1 {name=l119 lab=vdd}
C {lab_pin.sym} 380 1340 0 0 {name=l120 lab=pdb}
T {parks vpcp at vdd} 340 1400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 1340 0 0 {name=MZN4 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1310 0 1 {name=l121 lab=vcp}
C {lab_pin.sym} 820 1370 0 1 {name=l122 lab=vss}
C {lab_pin.sym} 820 1340 0 1 {name=l123 lab=vss}
C {lab_pin.sym} 780 1340 0 0 {name=l124 lab=pd}
T {parks vcp at vss} 740 1400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 1340 0 0 {name=MZN5 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1310 0 1 {name=l125 lab=vbna}
C {lab_pin.sym} 1220 1370 0 1 {name=l126 lab=vss}
C {lab_pin.sym} 1220 1340 0 1 {name=l127 lab=vss}
C {lab_pin.sym} 1180 1340 0 0 {name=l128 lab=pd}
T {parks vbna at vss} 1140 1400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 1340 0 0 {name=MZN7 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1310 0 1 {name=l129 lab=kp}
C {lab_pin.sym} 1620 1370 0 1 {name=l130 lab=vss}
C {lab_pin.sym} 1620 1340 0 1 {name=l131 lab=vss}
C {lab_pin.sym} 1580 1340 0 0 {name=l132 lab=pd}
T {parks kp at vss} 1540 1400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 1340 0 0 {name=MZN8 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 1310 0 1 {name=l133 lab=ys}
C {lab_pin.sym} 2020 1370 0 1 {name=l134 lab=vss}
C {lab_pin.sym} 2020 1340 0 1 {name=l135 lab=vss}
C {lab_pin.sym} 1980 1340 0 0 {name=l136 lab=pd}
T {parks ys at vss} 1940 1400 0 0 0.2 0.2 {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 30 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 60 0 0 {name=p3 lab=yp}
C {ipin.sym} -400 90 0 0 {name=p4 lab=yn}
C {opin.sym} -400 120 0 0 {name=p5 lab=gpp}
C {opin.sym} -400 150 0 0 {name=p6 lab=gpn}
C {ipin.sym} -400 180 0 0 {name=p7 lab=vcmo}
C {iopin.sym} -400 210 0 0 {name=p8 lab=ibauxp}
C {ipin.sym} -400 240 0 0 {name=p9 lab=pd}
C {ipin.sym} -400 270 0 0 {name=p10 lab=pdb}
