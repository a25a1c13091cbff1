v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Switched-capacitor CMFB} 0 -400 0 0 0.8 0.8 {}
T {Switched-capacitor CMFB} 0 -120 0 0 0.5 0.5 {}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=CS1 model=cap_cmim w=8.2u l=8.2u m=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 1 {name=l1 lab=vcmfb}
C {lab_pin.sym} 0 30 0 1 {name=l2 lab=outp}
T {0.1 pF sense} -60 60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 0 0 0 {name=CS2 model=cap_cmim w=8.2u l=8.2u m=1 spiceprefix=X}
C {lab_pin.sym} 400 -30 0 1 {name=l3 lab=vcmfb}
C {lab_pin.sym} 400 30 0 1 {name=l4 lab=outn}
T {0.1 pF sense} 340 60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 0 0 0 {name=CR1 model=cap_cmim w=8.2u l=8.2u m=1 spiceprefix=X}
C {lab_pin.sym} 800 -30 0 1 {name=l5 lab=rtp}
C {lab_pin.sym} 800 30 0 1 {name=l6 lab=rbp}
T {0.1 pF refresh, halves CM error per period} 740 60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 0 0 0 {name=CR2 model=cap_cmim w=8.2u l=8.2u m=1 spiceprefix=X}
C {lab_pin.sym} 1200 -30 0 1 {name=l7 lab=rtn}
C {lab_pin.sym} 1200 30 0 1 {name=l8 lab=rbn}
T {0.1 pF refresh} 1140 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 0 0 0 {name=MS1 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 1 {name=l9 lab=rtp}
C {lab_pin.sym} 1620 30 0 1 {name=l10 lab=vbref}
C {lab_pin.sym} 1620 0 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 1580 0 0 0 {name=l12 lab=p1}
T {minimum size, charge lands on 0.1 pF} 1540 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 0 0 0 {name=MS2 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 1 {name=l13 lab=rtn}
C {lab_pin.sym} 2020 30 0 1 {name=l14 lab=vbref}
C {lab_pin.sym} 2020 0 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 1980 0 0 0 {name=l16 lab=p1}
T {as MS1} 1940 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 0 0 0 {name=MS3 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 -30 0 1 {name=l17 lab=rbp}
C {lab_pin.sym} 2420 30 0 1 {name=l18 lab=vcmo}
C {lab_pin.sym} 2420 0 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 2380 0 0 0 {name=l20 lab=p1}
T {as MS1} 2340 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 0 0 0 {name=MS4 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 -30 0 1 {name=l21 lab=rbn}
C {lab_pin.sym} 2820 30 0 1 {name=l22 lab=vcmo}
C {lab_pin.sym} 2820 0 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 2780 0 0 0 {name=l24 lab=p1}
T {as MS1} 2740 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 260 0 0 {name=MS5 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 1 {name=l25 lab=rtp}
C {lab_pin.sym} 20 290 0 1 {name=l26 lab=vcmfb}
C {lab_pin.sym} 20 260 0 1 {name=l27 lab=vss}
C {lab_pin.sym} -20 260 0 0 {name=l28 lab=p2}
T {as MS1} -60 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 260 0 0 {name=MS6 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 230 0 1 {name=l29 lab=rtn}
C {lab_pin.sym} 420 290 0 1 {name=l30 lab=vcmfb}
C {lab_pin.sym} 420 260 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 380 260 0 0 {name=l32 lab=p2}
T {as MS1} 340 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 260 0 0 {name=MS7 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 230 0 1 {name=l33 lab=rbp}
C {lab_pin.sym} 820 290 0 1 {name=l34 lab=outp}
C {lab_pin.sym} 820 260 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 780 260 0 0 {name=l36 lab=p2}
T {gate pair for 0.7 to 1.7 V} 740 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 260 0 0 {name=MS8 l=0.4u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 230 0 1 {name=l37 lab=outp}
C {lab_pin.sym} 1220 290 0 1 {name=l38 lab=rbp}
C {lab_pin.sym} 1220 260 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} 1180 260 0 0 {name=l40 lab=p2b}
T {PMOS half of gate pair} 1140 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 260 0 0 {name=MS9 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 230 0 1 {name=l41 lab=rbn}
C {lab_pin.sym} 1620 290 0 1 {name=l42 lab=outn}
C {lab_pin.sym} 1620 260 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 1580 260 0 0 {name=l44 lab=p2}
T {as MS7} 1540 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 260 0 0 {name=MS10 l=0.4u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 230 0 1 {name=l45 lab=outn}
C {lab_pin.sym} 2020 290 0 1 {name=l46 lab=rbn}
C {lab_pin.sym} 2020 260 0 1 {name=l47 lab=vdd}
C {lab_pin.sym} 1980 260 0 0 {name=l48 lab=p2b}
T {as MS8} 1940 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 260 0 0 {name=MRM l=1u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 230 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} 2420 290 0 1 {name=l50 lab=vbref}
C {lab_pin.sym} 2420 260 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 2380 260 0 0 {name=l52 lab=ibcm}
T {10 uA, 1x ibcm} 2340 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 260 0 0 {name=MRD l=5u w=30u ng=3 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 230 0 1 {name=l53 lab=vbref}
C {lab_pin.sym} 2820 290 0 1 {name=l54 lab=vss}
C {lab_pin.sym} 2820 260 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 2780 260 0 0 {name=l56 lab=vbref}
T {MN1C density, sets refresh level} 2740 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 520 0 0 {name=MCD l=1u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 490 0 1 {name=l57 lab=vdd}
C {lab_pin.sym} 20 550 0 1 {name=l58 lab=ibcm}
C {lab_pin.sym} 20 520 0 1 {name=l59 lab=vdd}
C {lab_pin.sym} -20 520 0 0 {name=l60 lab=ibcm}
T {mirror unit} -60 580 0 0 0.2 0.2 {}
T {Power-down parking} 0 960 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1080 0 0 {name=MZP4 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1050 0 1 {name=l63 lab=vdd}
C {lab_pin.sym} 20 1110 0 1 {name=l64 lab=ibcm}
C {lab_pin.sym} 20 1080 0 1 {name=l65 lab=vdd}
C {lab_pin.sym} -20 1080 0 0 {name=l66 lab=pdb}
T {parks ibcm at vdd} -60 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 1080 0 0 {name=MZN1 l=2u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1050 0 1 {name=l67 lab=vcmfb}
C {lab_pin.sym} 420 1110 0 1 {name=l68 lab=vbref}
C {lab_pin.sym} 420 1080 0 1 {name=l69 lab=vss}
C {lab_pin.sym} 380 1080 0 0 {name=l70 lab=pd}
T {via vbref, no leakage in operation} 340 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 1080 0 0 {name=MZN2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1050 0 1 {name=l71 lab=vbref}
C {lab_pin.sym} 820 1110 0 1 {name=l72 lab=vss}
C {lab_pin.sym} 820 1080 0 1 {name=l73 lab=vss}
C {lab_pin.sym} 780 1080 0 0 {name=l74 lab=pd}
T {parks vbref at vss} 740 1140 0 0 0.2 0.2 {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 30 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 60 0 0 {name=p3 lab=outp}
C {ipin.sym} -400 90 0 0 {name=p4 lab=outn}
C {opin.sym} -400 120 0 0 {name=p5 lab=vcmfb}
C {opin.sym} -400 150 0 0 {name=p6 lab=vbref}
C {ipin.sym} -400 180 0 0 {name=p7 lab=vcmo}
C {iopin.sym} -400 210 0 0 {name=p8 lab=ibcm}
C {ipin.sym} -400 240 0 0 {name=p9 lab=p1}
C {ipin.sym} -400 270 0 0 {name=p10 lab=p2}
C {ipin.sym} -400 300 0 0 {name=p11 lab=p2b}
C {ipin.sym} -400 330 0 0 {name=p12 lab=pd}
C {ipin.sym} -400 360 0 0 {name=p13 lab=pdb}
