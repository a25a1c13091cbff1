v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Telescopic core} 0 -400 0 0 0.8 0.8 {}
T {Main amplifier} 0 -120 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MP0 l=1u w=240u ng=24 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 20 30 0 1 {name=l2 lab=tail}
C {lab_pin.sym} 20 0 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l4 lab=ibmain}
T {264 uA tail, 24x MPD, 0.19 V margin at ss_hot} -60 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 0 0 0 {name=MP1[9:0] l=1.25u w=50u ng=5 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l5 lab=tail}
C {lab_pin.sym} 420 30 0 1 {name=l6 lab=yn}
C {lab_pin.sym} 420 0 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 380 0 0 0 {name=l8 lab=inp}
T {10 units of 5 fingers as drawn, L 1.25 um vs 3 nm L sigma} 340 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 0 0 0 {name=MP2[9:0] l=1.25u w=50u ng=5 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l9 lab=tail}
C {lab_pin.sym} 820 30 0 1 {name=l10 lab=yp}
C {lab_pin.sym} 820 0 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 780 0 0 0 {name=l12 lab=inn}
T {matched to MP1, in the same units, bulk on vdd} 740 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 0 0 0 {name=MP3 l=0.4u w=120u ng=12 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l13 lab=yn}
C {lab_pin.sym} 1220 30 0 1 {name=l14 lab=outn}
C {lab_pin.sym} 1220 0 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 1180 0 0 0 {name=l16 lab=gpn}
T {weak inversion, vdsat 0.15 V} 1140 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 0 0 0 {name=MP4 l=0.4u w=120u ng=12 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 1 {name=l17 lab=yp}
C {lab_pin.sym} 1620 30 0 1 {name=l18 lab=outp}
C {lab_pin.sym} 1620 0 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 1580 0 0 0 {name=l20 lab=gpp}
T {matched to MP3} 1540 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 0 0 0 {name=MN3 l=0.45u w=200u ng=20 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 1 {name=l21 lab=outn}
C {lab_pin.sym} 2020 30 0 1 {name=l22 lab=xn}
C {lab_pin.sym} 2020 0 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 1980 0 0 0 {name=l24 lab=gnn}
T {weak inversion, vdsat 0.15 V at 125 C} 1940 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 0 0 0 {name=MN4 l=0.45u w=200u ng=20 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 -30 0 1 {name=l25 lab=outp}
C {lab_pin.sym} 2420 30 0 1 {name=l26 lab=xp}
C {lab_pin.sym} 2420 0 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 2380 0 0 0 {name=l28 lab=gnp}
T {matched to MN3} 2340 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 0 0 0 {name=MN1 l=5u w=270u ng=27 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 -30 0 1 {name=l29 lab=xn}
C {lab_pin.sym} 2820 30 0 1 {name=l30 lab=vss}
C {lab_pin.sym} 2820 0 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 2780 0 0 0 {name=l32 lab=vbn}
T {fixed 9 of 12 units, 1350 um2 against Vth and L mismatch} 2740 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 260 0 0 {name=MN2 l=5u w=270u ng=27 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 1 {name=l33 lab=xp}
C {lab_pin.sym} 20 290 0 1 {name=l34 lab=vss}
C {lab_pin.sym} 20 260 0 1 {name=l35 lab=vss}
C {lab_pin.sym} -20 260 0 0 {name=l36 lab=vbn}
T {matched to MN1} -60 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 260 0 0 {name=MPD l=1u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 230 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} 420 290 0 1 {name=l38 lab=ibmain}
C {lab_pin.sym} 420 260 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} 380 260 0 0 {name=l40 lab=ibmain}
T {tail mirror unit, 1 uA/sq} 340 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 260 0 0 {name=MN1C l=5u w=90u ng=9 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 230 0 1 {name=l41 lab=xn}
C {lab_pin.sym} 820 290 0 1 {name=l42 lab=vss}
C {lab_pin.sym} 820 260 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 780 260 0 0 {name=l44 lab=vcmfb}
T {CMFB share, 3 of 12 units, light load on vcmfb} 740 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 260 0 0 {name=MN2C l=5u w=90u ng=9 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 230 0 1 {name=l45 lab=xp}
C {lab_pin.sym} 1220 290 0 1 {name=l46 lab=vss}
C {lab_pin.sym} 1220 260 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 1180 260 0 0 {name=l48 lab=vcmfb}
T {matched to MN1C} 1140 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 260 0 0 {name=MPB l=1u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 230 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} 1620 290 0 1 {name=l50 lab=vbn}
C {lab_pin.sym} 1620 260 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 1580 260 0 0 {name=l52 lab=ibmain}
T {four units into MNB, so vbn starts fast} 1540 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 260 0 0 {name=MNB l=5u w=120u ng=12 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 230 0 1 {name=l81 lab=vbn}
C {lab_pin.sym} 2020 290 0 1 {name=l82 lab=vss}
C {lab_pin.sym} 2020 260 0 1 {name=l83 lab=vss}
C {lab_pin.sym} 1980 260 0 0 {name=l84 lab=vbn}
T {MN1 density, 4 units against 9 in MN1 and MN2 each} 1940 320 0 0 0.2 0.2 {}
T {Power-down parking} 0 700 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 820 0 0 {name=MI1 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 790 0 1 {name=l53 lab=vdd}
C {lab_pin.sym} 20 850 0 1 {name=l54 lab=pdb}
C {lab_pin.sym} 20 820 0 1 {name=l55 lab=vdd}
C {lab_pin.sym} -20 820 0 0 {name=l56 lab=pd}
T {pd inverter, minimum} -60 880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 820 0 0 {name=MI2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 790 0 1 {name=l57 lab=pdb}
C {lab_pin.sym} 420 850 0 1 {name=l58 lab=vss}
C {lab_pin.sym} 420 820 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 380 820 0 0 {name=l60 lab=pd}
T {pd inverter, minimum} 340 880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 820 0 0 {name=MZP1 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 790 0 1 {name=l61 lab=vdd}
C {lab_pin.sym} 820 850 0 1 {name=l62 lab=ibmain}
C {lab_pin.sym} 820 820 0 1 {name=l63 lab=vdd}
C {lab_pin.sym} 780 820 0 0 {name=l64 lab=pdb}
T {parks ibmain at vdd} 740 880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 820 0 0 {name=MZC1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 790 0 1 {name=l65 lab=gnp}
C {lab_pin.sym} 1220 850 0 1 {name=l66 lab=vcmo}
C {lab_pin.sym} 1220 820 0 1 {name=l67 lab=vss}
C {lab_pin.sym} 1180 820 0 0 {name=l68 lab=pd}
T {parks gnp near its level} 1140 880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 820 0 0 {name=MZC2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 790 0 1 {name=l69 lab=gnn}
C {lab_pin.sym} 1620 850 0 1 {name=l70 lab=vcmo}
C {lab_pin.sym} 1620 820 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 1580 820 0 0 {name=l72 lab=pd}
T {parks gnn near its level} 1540 880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 820 0 0 {name=MZC3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 790 0 1 {name=l73 lab=gpp}
C {lab_pin.sym} 2020 850 0 1 {name=l74 lab=vcmo}
C {lab_pin.sym} 2020 820 0 1 {name=l75 lab=vss}
C {lab_pin.sym} 1980 820 0 0 {name=l76 lab=pd}
T {parks gpp near its level} 1940 880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 820 0 0 {name=MZC4 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 790 0 1 {name=l77 lab=gpn}
C {lab_pin.sym} 2420 850 0 1 {name=l78 lab=vcmo}
C {lab_pin.sym} 2420 820 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 2380 820 0 0 {name=l80 lab=pd}
T {parks gpn near its level} 2340 880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 820 0 0 {name=MZNB l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 790 0 1 {name=l85 lab=vbn}
C {lab_pin.sym} 2820 850 0 1 {name=l86 lab=vss}
C {lab_pin.sym} 2820 820 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 2780 820 0 0 {name=l88 lab=pd}
T {parks vbn at vss} 2740 880 0 0 0.2 0.2 {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 30 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 60 0 0 {name=p3 lab=inp}
C {ipin.sym} -400 90 0 0 {name=p4 lab=inn}
C {opin.sym} -400 120 0 0 {name=p5 lab=outp}
C {opin.sym} -400 150 0 0 {name=p6 lab=outn}
C {iopin.sym} -400 180 0 0 {name=p7 lab=ibmain}
C {ipin.sym} -400 210 0 0 {name=p8 lab=vcmfb}
C {ipin.sym} -400 240 0 0 {name=p9 lab=gnp}
C {ipin.sym} -400 270 0 0 {name=p10 lab=gnn}
C {ipin.sym} -400 300 0 0 {name=p11 lab=gpp}
C {ipin.sym} -400 330 0 0 {name=p12 lab=gpn}
C {opin.sym} -400 360 0 0 {name=p13 lab=xp}
C {opin.sym} -400 390 0 0 {name=p14 lab=xn}
C {opin.sym} -400 420 0 0 {name=p15 lab=yp}
C {opin.sym} -400 450 0 0 {name=p16 lab=yn}
C {opin.sym} -400 480 0 0 {name=p17 lab=tail}
C {ipin.sym} -400 510 0 0 {name=p18 lab=vcmo}
C {ipin.sym} -400 540 0 0 {name=p19 lab=pd}
C {opin.sym} -400 570 0 0 {name=p20 lab=pdb}
