v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {NMOS cascode boost, PMOS input} 0 -400 0 0 0.8 0.8 {}
T {NMOS cascode boost, PMOS input} 0 -120 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MB0 l=1u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 20 30 0 1 {name=l2 lab=tn}
C {lab_pin.sym} 20 0 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l4 lab=ibauxn}
T {10 uA tail, 1x MBD} -60 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 0 0 0 {name=MB1 l=0.5u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l5 lab=tn}
C {lab_pin.sym} 420 30 0 1 {name=l6 lab=fn1}
C {lab_pin.sym} 420 0 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 380 0 0 0 {name=l8 lab=xp}
T {gm/Id 20, unity gain near 120 MHz} 340 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 0 0 0 {name=MB2 l=0.5u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l9 lab=tn}
C {lab_pin.sym} 820 30 0 1 {name=l10 lab=fn2}
C {lab_pin.sym} 820 0 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 780 0 0 0 {name=l12 lab=xn}
T {matched to MB1} 740 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 0 0 0 {name=MB3 l=2u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l13 lab=fn1}
C {lab_pin.sym} 1220 30 0 1 {name=l14 lab=vss}
C {lab_pin.sym} 1220 0 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 1180 0 0 0 {name=l16 lab=kn}
T {10 uA fold, 2x MC7} 1140 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 0 0 0 {name=MB4 l=2u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 1 {name=l17 lab=fn2}
C {lab_pin.sym} 1620 30 0 1 {name=l18 lab=vss}
C {lab_pin.sym} 1620 0 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 1580 0 0 0 {name=l20 lab=kn}
T {as MB3} 1540 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 0 0 0 {name=MB5 l=0.45u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 1 {name=l21 lab=gnp}
C {lab_pin.sym} 2020 30 0 1 {name=l22 lab=fn1}
C {lab_pin.sym} 2020 0 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 1980 0 0 0 {name=l24 lab=vcn}
T {fold cascode, gate on vcn} 1940 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 0 0 0 {name=MB6 l=0.45u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 -30 0 1 {name=l25 lab=gnn}
C {lab_pin.sym} 2420 30 0 1 {name=l26 lab=fn2}
C {lab_pin.sym} 2420 0 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 2380 0 0 0 {name=l28 lab=vcn}
T {as MB5} 2340 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2800 0 0 0 {name=MB7 l=1u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 -30 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 2820 30 0 1 {name=l30 lab=en1}
C {lab_pin.sym} 2820 0 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} 2780 0 0 0 {name=l32 lab=ibauxn}
T {5 uA, 0.5x MBD} 2740 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 260 0 0 {name=MB8 l=1u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 20 290 0 1 {name=l34 lab=en2}
C {lab_pin.sym} 20 260 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} -20 260 0 0 {name=l36 lab=ibauxn}
T {as MB7} -60 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 260 0 0 {name=MB9 l=0.4u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 230 0 1 {name=l37 lab=en1}
C {lab_pin.sym} 420 290 0 1 {name=l38 lab=gnp}
C {lab_pin.sym} 420 260 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} 380 260 0 0 {name=l40 lab=vpcn}
T {top cascode} 340 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 260 0 0 {name=MB10 l=0.4u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 230 0 1 {name=l41 lab=en2}
C {lab_pin.sym} 820 290 0 1 {name=l42 lab=gnn}
C {lab_pin.sym} 820 260 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 780 260 0 0 {name=l44 lab=vpcn}
T {as MB9} 740 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 260 0 0 {name=MC5 l=1u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 230 0 1 {name=l45 lab=vdd}
C {lab_pin.sym} 1220 290 0 1 {name=l46 lab=sn1}
C {lab_pin.sym} 1220 260 0 1 {name=l47 lab=vdd}
C {lab_pin.sym} 1180 260 0 0 {name=l48 lab=ibauxn}
T {5 uA sense tail} 1140 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 260 0 0 {name=MC6 l=1u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 230 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} 1620 290 0 1 {name=l50 lab=sn2}
C {lab_pin.sym} 1620 260 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 1580 260 0 0 {name=l52 lab=ibauxn}
T {5 uA sense tail} 1540 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 260 0 0 {name=MC1 l=1u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 230 0 1 {name=l53 lab=sn1}
C {lab_pin.sym} 2020 290 0 1 {name=l54 lab=vss}
C {lab_pin.sym} 2020 260 0 1 {name=l55 lab=vdd}
C {lab_pin.sym} 1980 260 0 0 {name=l56 lab=xp}
T {senses xp, xn, the source drains} 1940 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 260 0 0 {name=MC2 l=1u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 230 0 1 {name=l57 lab=sn1}
C {lab_pin.sym} 2420 290 0 1 {name=l58 lab=kn}
C {lab_pin.sym} 2420 260 0 1 {name=l59 lab=vdd}
C {lab_pin.sym} 2380 260 0 0 {name=l60 lab=vxref}
T {reference side, vxref} 2340 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2800 260 0 0 {name=MC3 l=1u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 230 0 1 {name=l61 lab=sn2}
C {lab_pin.sym} 2820 290 0 1 {name=l62 lab=vss}
C {lab_pin.sym} 2820 260 0 1 {name=l63 lab=vdd}
C {lab_pin.sym} 2780 260 0 0 {name=l64 lab=xn}
T {senses xp, xn, the source drains} 2740 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 520 0 0 {name=MC4 l=1u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 490 0 1 {name=l65 lab=sn2}
C {lab_pin.sym} 20 550 0 1 {name=l66 lab=kn}
C {lab_pin.sym} 20 520 0 1 {name=l67 lab=vdd}
C {lab_pin.sym} -20 520 0 0 {name=l68 lab=vxref}
T {reference side, vxref} -60 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 520 0 0 {name=MC7 l=2u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 490 0 1 {name=l69 lab=kn}
C {lab_pin.sym} 420 550 0 1 {name=l70 lab=vss}
C {lab_pin.sym} 420 520 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 380 520 0 0 {name=l72 lab=kn}
T {CM control diode, 2 uA/sq} 340 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 520 0 0 {name=MBD l=1u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 490 0 1 {name=l73 lab=vdd}
C {lab_pin.sym} 820 550 0 1 {name=l74 lab=ibauxn}
C {lab_pin.sym} 820 520 0 1 {name=l75 lab=vdd}
C {lab_pin.sym} 780 520 0 0 {name=l76 lab=ibauxn}
T {mirror unit} 740 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 520 0 0 {name=MBR l=1u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 490 0 1 {name=l77 lab=vdd}
C {lab_pin.sym} 1220 550 0 1 {name=l78 lab=vcn}
C {lab_pin.sym} 1220 520 0 1 {name=l79 lab=vdd}
C {lab_pin.sym} 1180 520 0 0 {name=l80 lab=ibauxn}
T {10 uA into MRN} 1140 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 520 0 0 {name=MRN l=3.4u w=2.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 490 0 1 {name=l81 lab=vcn}
C {lab_pin.sym} 1620 550 0 1 {name=l82 lab=vss}
C {lab_pin.sym} 1620 520 0 1 {name=l83 lab=vss}
C {lab_pin.sym} 1580 520 0 0 {name=l84 lab=vcn}
T {fold cascode gate bias} 1540 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 520 0 0 {name=MRS l=3.4u w=2.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 490 0 1 {name=l85 lab=vpcn}
C {lab_pin.sym} 2020 550 0 1 {name=l86 lab=vss}
C {lab_pin.sym} 2020 520 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 1980 520 0 0 {name=l88 lab=vcn}
T {10 uA into MRP} 1940 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 520 0 0 {name=MRP l=1u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 490 0 1 {name=l89 lab=vdd}
C {lab_pin.sym} 2420 550 0 1 {name=l90 lab=vpcn}
C {lab_pin.sym} 2420 520 0 1 {name=l91 lab=vdd}
C {lab_pin.sym} 2380 520 0 0 {name=l92 lab=vpcn}
T {top cascode bias, vdd - 1.2 V} 2340 580 0 0 0.2 0.2 {}
T {Source drain level} 0 820 0 0 0.5 0.5 {}
T {The CM loop holds xp and xn at vcmo/3 (0.4 V) whatever the current and temperature, so the NMOS cascodes and sources keep their margin at both speeds.} 0 780 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 940 0 0 {name=RX1 w=0.5u l=50u model=rppd body=vss spiceprefix=X b=4 m=1}
C {lab_pin.sym} 0 910 0 0 {name=l120 lab=vcmo}
C {lab_pin.sym} 0 970 0 0 {name=l121 lab=rx1}
T {128 kOhm units, 3 uA from vcmo} -60 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 940 0 0 {name=RX2 w=0.5u l=50u model=rppd body=vss spiceprefix=X b=4 m=1}
C {lab_pin.sym} 400 910 0 0 {name=l122 lab=rx1}
C {lab_pin.sym} 400 970 0 0 {name=l123 lab=vxref}
T {as RX1} 340 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 940 0 0 {name=RX3 w=0.5u l=50u model=rppd body=vss spiceprefix=X b=4 m=1}
C {lab_pin.sym} 800 910 0 0 {name=l124 lab=vxref}
C {lab_pin.sym} 800 970 0 0 {name=l125 lab=rx3}
T {as RX1, vxref = vcmo/3} 740 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 940 0 0 {name=MRX l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 910 0 1 {name=l126 lab=rx3}
C {lab_pin.sym} 1220 970 0 1 {name=l127 lab=vss}
C {lab_pin.sym} 1220 940 0 1 {name=l128 lab=vss}
C {lab_pin.sym} 1180 940 0 0 {name=l129 lab=pdb}
T {opens the divider in power-down} 1140 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1600 940 0 0 {name=CX model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} 1600 910 0 0 {name=l130 lab=vxref}
C {lab_pin.sym} 1600 970 0 0 {name=l131 lab=vss}
T {150 fF, kickback filter near 12 MHz} 1540 1000 0 0 0.2 0.2 {}
T {Power-down parking} 0 1220 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1340 0 0 {name=MZP2 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1310 0 1 {name=l97 lab=vdd}
C {lab_pin.sym} 20 1370 0 1 {name=l98 lab=ibauxn}
C {lab_pin.sym} 20 1340 0 1 {name=l99 lab=vdd}
C {lab_pin.sym} -20 1340 0 0 {name=l100 lab=pdb}
T {parks ibauxn at vdd} -60 1400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 1340 0 0 {name=MZP5 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1310 0 1 {name=l101 lab=vdd}
C {lab_pin.sym} 420 1370 0 1 {name=l102 lab=vpcn}
C {lab_pin.sym} 420 1340 0 1 {name=l103 lab=vdd}
C {lab_pin.sym} 380 1340 0 0 {name=l104 lab=pdb}
T {parks vpcn at vdd} 340 1400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 1340 0 0 {name=MZN3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1310 0 1 {name=l105 lab=vcn}
C {lab_pin.sym} 820 1370 0 1 {name=l106 lab=vss}
C {lab_pin.sym} 820 1340 0 1 {name=l107 lab=vss}
C {lab_pin.sym} 780 1340 0 0 {name=l108 lab=pd}
T {parks vcn at vss} 740 1400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 1340 0 0 {name=MZN6 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1310 0 1 {name=l109 lab=kn}
C {lab_pin.sym} 1220 1370 0 1 {name=l110 lab=vss}
C {lab_pin.sym} 1220 1340 0 1 {name=l111 lab=vss}
C {lab_pin.sym} 1180 1340 0 0 {name=l112 lab=pd}
T {parks kn at vss} 1140 1400 0 0 0.2 0.2 {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 30 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 60 0 0 {name=p3 lab=xp}
C {ipin.sym} -400 90 0 0 {name=p4 lab=xn}
C {opin.sym} -400 120 0 0 {name=p5 lab=gnp}
C {opin.sym} -400 150 0 0 {name=p6 lab=gnn}
C {iopin.sym} -400 180 0 0 {name=p7 lab=ibauxn}
C {ipin.sym} -400 210 0 0 {name=p8 lab=pd}
C {ipin.sym} -400 240 0 0 {name=p9 lab=pdb}
C {ipin.sym} -400 270 0 0 {name=p10 lab=vcmo}
