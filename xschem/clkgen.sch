v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Clock generator} -200 -560 0 0 0.5 0.5 {}
C {iopin.sym} -120 -300 0 0 {name=p1 lab=vdd}
C {iopin.sym} -120 -280 0 0 {name=p2 lab=vss}
C {ipin.sym} -120 -260 0 0 {name=p3 lab=ck}
C {ipin.sym} -120 -240 0 0 {name=p4 lab=en}
C {opin.sym} -120 -220 0 0 {name=p5 lab=p1}
C {opin.sym} -120 -200 0 0 {name=p6 lab=p1b}
C {opin.sym} -120 -180 0 0 {name=p7 lab=p1p}
C {opin.sym} -120 -160 0 0 {name=p8 lab=p1pb}
C {opin.sym} -120 -140 0 0 {name=p9 lab=p2}
C {opin.sym} -120 -120 0 0 {name=p10 lab=p2b}
C {opin.sym} -120 -100 0 0 {name=p11 lab=p2p}
C {opin.sym} -120 -80 0 0 {name=p12 lab=p2pb}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -400 0 0 {name=MPCK l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -430 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 -370 0 0 {name=l2 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 380 -400 0 1 {name=l3 sig_type=std_logic lab=ck}
C {lab_pin.sym} 420 -400 0 0 {name=l4 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 -200 0 0 {name=MNCK l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -230 0 0 {name=l5 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 420 -170 0 0 {name=l6 sig_type=std_logic lab=vss}
C {lab_pin.sym} 380 -200 0 1 {name=l7 sig_type=std_logic lab=ck}
C {lab_pin.sym} 420 -200 0 0 {name=l8 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 0 0 0 {name=MPEN l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 30 0 0 {name=l10 sig_type=std_logic lab=enb}
C {lab_pin.sym} 380 0 0 1 {name=l11 sig_type=std_logic lab=en}
C {lab_pin.sym} 420 0 0 0 {name=l12 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 200 0 0 {name=MNEN l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 170 0 0 {name=l13 sig_type=std_logic lab=enb}
C {lab_pin.sym} 420 230 0 0 {name=l14 sig_type=std_logic lab=vss}
C {lab_pin.sym} 380 200 0 1 {name=l15 sig_type=std_logic lab=en}
C {lab_pin.sym} 420 200 0 0 {name=l16 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 -400 0 0 {name=MNT1 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 740 -430 0 0 {name=l17 sig_type=std_logic lab=en}
C {lab_pin.sym} 740 -370 0 0 {name=l18 sig_type=std_logic lab=m1}
C {lab_pin.sym} 700 -400 0 1 {name=l19 sig_type=std_logic lab=ck}
C {lab_pin.sym} 740 -400 0 0 {name=l20 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 -200 0 0 {name=MPT1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 740 -230 0 0 {name=l21 sig_type=std_logic lab=en}
C {lab_pin.sym} 740 -170 0 0 {name=l22 sig_type=std_logic lab=m1}
C {lab_pin.sym} 700 -200 0 1 {name=l23 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 740 -200 0 0 {name=l24 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 0 0 0 {name=MPM1a l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 740 -30 0 0 {name=l25 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 740 30 0 0 {name=l26 sig_type=std_logic lab=m2}
C {lab_pin.sym} 700 0 0 1 {name=l27 sig_type=std_logic lab=m1}
C {lab_pin.sym} 740 0 0 0 {name=l28 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 200 0 0 {name=MPM1b l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 740 170 0 0 {name=l29 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 740 230 0 0 {name=l30 sig_type=std_logic lab=m2}
C {lab_pin.sym} 700 200 0 1 {name=l31 sig_type=std_logic lab=en}
C {lab_pin.sym} 740 200 0 0 {name=l32 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 400 0 0 {name=MNM1a l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 740 370 0 0 {name=l33 sig_type=std_logic lab=m2}
C {lab_pin.sym} 740 430 0 0 {name=l34 sig_type=std_logic lab=xm1}
C {lab_pin.sym} 700 400 0 1 {name=l35 sig_type=std_logic lab=m1}
C {lab_pin.sym} 740 400 0 0 {name=l36 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 600 0 0 {name=MNM1b l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 740 570 0 0 {name=l37 sig_type=std_logic lab=xm1}
C {lab_pin.sym} 740 630 0 0 {name=l38 sig_type=std_logic lab=vss}
C {lab_pin.sym} 700 600 0 1 {name=l39 sig_type=std_logic lab=en}
C {lab_pin.sym} 740 600 0 0 {name=l40 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 800 0 0 {name=MPM1t l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 740 770 0 0 {name=l41 sig_type=std_logic lab=m2}
C {lab_pin.sym} 740 830 0 0 {name=l42 sig_type=std_logic lab=xm1}
C {lab_pin.sym} 700 800 0 1 {name=l43 sig_type=std_logic lab=en}
C {lab_pin.sym} 740 800 0 0 {name=l44 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 1000 0 0 {name=MPK1 l=2u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 740 970 0 0 {name=l45 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 740 1030 0 0 {name=l46 sig_type=std_logic lab=m1}
C {lab_pin.sym} 700 1000 0 1 {name=l47 sig_type=std_logic lab=m2}
C {lab_pin.sym} 740 1000 0 0 {name=l48 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 -400 0 0 {name=MNK1 l=2u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 -430 0 0 {name=l49 sig_type=std_logic lab=m1}
C {lab_pin.sym} 1060 -370 0 0 {name=l50 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 -400 0 1 {name=l51 sig_type=std_logic lab=m2}
C {lab_pin.sym} 1060 -400 0 0 {name=l52 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1360 -400 0 0 {name=MNT2 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 -430 0 0 {name=l53 sig_type=std_logic lab=m2}
C {lab_pin.sym} 1380 -370 0 0 {name=l54 sig_type=std_logic lab=s1}
C {lab_pin.sym} 1340 -400 0 1 {name=l55 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 1380 -400 0 0 {name=l56 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1360 -200 0 0 {name=MPT2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 -230 0 0 {name=l57 sig_type=std_logic lab=m2}
C {lab_pin.sym} 1380 -170 0 0 {name=l58 sig_type=std_logic lab=s1}
C {lab_pin.sym} 1340 -200 0 1 {name=l59 sig_type=std_logic lab=ck}
C {lab_pin.sym} 1380 -200 0 0 {name=l60 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1360 0 0 0 {name=MPS1a l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 -30 0 0 {name=l61 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1380 30 0 0 {name=l62 sig_type=std_logic lab=xs1}
C {lab_pin.sym} 1340 0 0 1 {name=l63 sig_type=std_logic lab=s1}
C {lab_pin.sym} 1380 0 0 0 {name=l64 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1360 200 0 0 {name=MPS1b l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 170 0 0 {name=l65 sig_type=std_logic lab=xs1}
C {lab_pin.sym} 1380 230 0 0 {name=l66 sig_type=std_logic lab=ens}
C {lab_pin.sym} 1340 200 0 1 {name=l67 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1380 200 0 0 {name=l68 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1360 400 0 0 {name=MNS1a l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 370 0 0 {name=l69 sig_type=std_logic lab=ens}
C {lab_pin.sym} 1380 430 0 0 {name=l70 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1340 400 0 1 {name=l71 sig_type=std_logic lab=s1}
C {lab_pin.sym} 1380 400 0 0 {name=l72 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1360 600 0 0 {name=MNS1b l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 570 0 0 {name=l73 sig_type=std_logic lab=ens}
C {lab_pin.sym} 1380 630 0 0 {name=l74 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1340 600 0 1 {name=l75 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1380 600 0 0 {name=l76 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1360 800 0 0 {name=MPS1t l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 770 0 0 {name=l77 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1380 830 0 0 {name=l78 sig_type=std_logic lab=xs1}
C {lab_pin.sym} 1340 800 0 1 {name=l79 sig_type=std_logic lab=en}
C {lab_pin.sym} 1380 800 0 0 {name=l80 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1360 1000 0 0 {name=MPK2 l=2u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 970 0 0 {name=l81 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1380 1030 0 0 {name=l82 sig_type=std_logic lab=s1}
C {lab_pin.sym} 1340 1000 0 1 {name=l83 sig_type=std_logic lab=ens}
C {lab_pin.sym} 1380 1000 0 0 {name=l84 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 -400 0 0 {name=MNK2 l=2u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 -430 0 0 {name=l85 sig_type=std_logic lab=s1}
C {lab_pin.sym} 1700 -370 0 0 {name=l86 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1660 -400 0 1 {name=l87 sig_type=std_logic lab=ens}
C {lab_pin.sym} 1700 -400 0 0 {name=l88 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 -200 0 0 {name=MPDIS l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 -230 0 0 {name=l89 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1700 -170 0 0 {name=l90 sig_type=std_logic lab=dis}
C {lab_pin.sym} 1660 -200 0 1 {name=l91 sig_type=std_logic lab=ens}
C {lab_pin.sym} 1700 -200 0 0 {name=l92 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 0 0 0 {name=MNDIS l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 -30 0 0 {name=l93 sig_type=std_logic lab=dis}
C {lab_pin.sym} 1700 30 0 0 {name=l94 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1660 0 0 1 {name=l95 sig_type=std_logic lab=ens}
C {lab_pin.sym} 1700 0 0 0 {name=l96 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 -400 0 0 {name=MPN1a l=0.45u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 -430 0 0 {name=l97 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2020 -370 0 0 {name=l98 sig_type=std_logic lab=yN1}
C {lab_pin.sym} 1980 -400 0 1 {name=l99 sig_type=std_logic lab=dis}
C {lab_pin.sym} 2020 -400 0 0 {name=l100 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 -200 0 0 {name=MPN1b l=0.45u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 -230 0 0 {name=l101 sig_type=std_logic lab=yN1}
C {lab_pin.sym} 2020 -170 0 0 {name=l102 sig_type=std_logic lab=zN1}
C {lab_pin.sym} 1980 -200 0 1 {name=l103 sig_type=std_logic lab=p2}
C {lab_pin.sym} 2020 -200 0 0 {name=l104 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 0 0 0 {name=MPN1c l=0.45u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 0 {name=l105 sig_type=std_logic lab=zN1}
C {lab_pin.sym} 2020 30 0 0 {name=l106 sig_type=std_logic lab=n1}
C {lab_pin.sym} 1980 0 0 1 {name=l107 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 2020 0 0 0 {name=l108 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 200 0 0 {name=MNN1a l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 170 0 0 {name=l109 sig_type=std_logic lab=n1}
C {lab_pin.sym} 2020 230 0 0 {name=l110 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1980 200 0 1 {name=l111 sig_type=std_logic lab=dis}
C {lab_pin.sym} 2020 200 0 0 {name=l112 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 400 0 0 {name=MNN1b l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 370 0 0 {name=l113 sig_type=std_logic lab=n1}
C {lab_pin.sym} 2020 430 0 0 {name=l114 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1980 400 0 1 {name=l115 sig_type=std_logic lab=p2}
C {lab_pin.sym} 2020 400 0 0 {name=l116 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 600 0 0 {name=MNN1c l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 570 0 0 {name=l117 sig_type=std_logic lab=n1}
C {lab_pin.sym} 2020 630 0 0 {name=l118 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1980 600 0 1 {name=l119 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 2020 600 0 0 {name=l120 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 800 0 0 {name=MNN1y l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 770 0 0 {name=l121 sig_type=std_logic lab=yN1}
C {lab_pin.sym} 2020 830 0 0 {name=l122 sig_type=std_logic lab=n1}
C {lab_pin.sym} 1980 800 0 1 {name=l123 sig_type=std_logic lab=dis}
C {lab_pin.sym} 2020 800 0 0 {name=l124 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 1000 0 0 {name=MNN1z l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 970 0 0 {name=l125 sig_type=std_logic lab=zN1}
C {lab_pin.sym} 2020 1030 0 0 {name=l126 sig_type=std_logic lab=n1}
C {lab_pin.sym} 1980 1000 0 1 {name=l127 sig_type=std_logic lab=p2}
C {lab_pin.sym} 2020 1000 0 0 {name=l128 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 2320 -400 0 0 {name=MPN2a l=0.45u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2340 -430 0 0 {name=l129 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2340 -370 0 0 {name=l130 sig_type=std_logic lab=yN2}
C {lab_pin.sym} 2300 -400 0 1 {name=l131 sig_type=std_logic lab=dis}
C {lab_pin.sym} 2340 -400 0 0 {name=l132 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 2320 -200 0 0 {name=MPN2b l=0.45u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2340 -230 0 0 {name=l133 sig_type=std_logic lab=yN2}
C {lab_pin.sym} 2340 -170 0 0 {name=l134 sig_type=std_logic lab=zN2}
C {lab_pin.sym} 2300 -200 0 1 {name=l135 sig_type=std_logic lab=p1}
C {lab_pin.sym} 2340 -200 0 0 {name=l136 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 2320 0 0 0 {name=MPN2c l=0.45u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2340 -30 0 0 {name=l137 sig_type=std_logic lab=zN2}
C {lab_pin.sym} 2340 30 0 0 {name=l138 sig_type=std_logic lab=n2}
C {lab_pin.sym} 2300 0 0 1 {name=l139 sig_type=std_logic lab=ck}
C {lab_pin.sym} 2340 0 0 0 {name=l140 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 2320 200 0 0 {name=MNN2a l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2340 170 0 0 {name=l141 sig_type=std_logic lab=n2}
C {lab_pin.sym} 2340 230 0 0 {name=l142 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2300 200 0 1 {name=l143 sig_type=std_logic lab=dis}
C {lab_pin.sym} 2340 200 0 0 {name=l144 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2320 400 0 0 {name=MNN2b l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2340 370 0 0 {name=l145 sig_type=std_logic lab=n2}
C {lab_pin.sym} 2340 430 0 0 {name=l146 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2300 400 0 1 {name=l147 sig_type=std_logic lab=p1}
C {lab_pin.sym} 2340 400 0 0 {name=l148 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2320 600 0 0 {name=MNN2c l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2340 570 0 0 {name=l149 sig_type=std_logic lab=n2}
C {lab_pin.sym} 2340 630 0 0 {name=l150 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2300 600 0 1 {name=l151 sig_type=std_logic lab=ck}
C {lab_pin.sym} 2340 600 0 0 {name=l152 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2320 800 0 0 {name=MNN2y l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2340 770 0 0 {name=l153 sig_type=std_logic lab=yN2}
C {lab_pin.sym} 2340 830 0 0 {name=l154 sig_type=std_logic lab=n2}
C {lab_pin.sym} 2300 800 0 1 {name=l155 sig_type=std_logic lab=dis}
C {lab_pin.sym} 2340 800 0 0 {name=l156 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2320 1000 0 0 {name=MNN2z l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2340 970 0 0 {name=l157 sig_type=std_logic lab=zN2}
C {lab_pin.sym} 2340 1030 0 0 {name=l158 sig_type=std_logic lab=n2}
C {lab_pin.sym} 2300 1000 0 1 {name=l159 sig_type=std_logic lab=p1}
C {lab_pin.sym} 2340 1000 0 0 {name=l160 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 2640 -400 0 0 {name=MPDA1 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2660 -430 0 0 {name=l161 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2660 -370 0 0 {name=l162 sig_type=std_logic lab=ua1}
C {lab_pin.sym} 2620 -400 0 1 {name=l163 sig_type=std_logic lab=n1}
C {lab_pin.sym} 2660 -400 0 0 {name=l164 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 2640 -200 0 0 {name=MNDA1 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2660 -230 0 0 {name=l165 sig_type=std_logic lab=na1}
C {lab_pin.sym} 2660 -170 0 0 {name=l166 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2620 -200 0 1 {name=l167 sig_type=std_logic lab=n1}
C {lab_pin.sym} 2660 -200 0 0 {name=l168 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 2640 0 0 0 {name=RU1 w=0.5u l=20u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2640 -30 0 0 {name=l169 sig_type=std_logic lab=ua1}
C {lab_pin.sym} 2640 30 0 0 {name=l170 sig_type=std_logic lab=dr1}
C {sg13g2_pr/rppd.sym} 2640 200 0 0 {name=RN1 w=0.5u l=28u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2640 170 0 0 {name=l171 sig_type=std_logic lab=na1}
C {lab_pin.sym} 2640 230 0 0 {name=l172 sig_type=std_logic lab=dr1}
C {sg13g2_pr/cap_cmim.sym} 2640 400 0 0 {name=CD1 model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} 2640 370 0 0 {name=l173 sig_type=std_logic lab=dr1}
C {lab_pin.sym} 2640 430 0 0 {name=l174 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 2640 600 0 0 {name=MPDB1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2660 570 0 0 {name=l175 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2660 630 0 0 {name=l176 sig_type=std_logic lab=d1}
C {lab_pin.sym} 2620 600 0 1 {name=l177 sig_type=std_logic lab=dr1}
C {lab_pin.sym} 2660 600 0 0 {name=l178 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 2640 800 0 0 {name=MNDB1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2660 770 0 0 {name=l179 sig_type=std_logic lab=d1}
C {lab_pin.sym} 2660 830 0 0 {name=l180 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2620 800 0 1 {name=l181 sig_type=std_logic lab=dr1}
C {lab_pin.sym} 2660 800 0 0 {name=l182 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 2640 1000 0 0 {name=MPDA2 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2660 970 0 0 {name=l183 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2660 1030 0 0 {name=l184 sig_type=std_logic lab=ua2}
C {lab_pin.sym} 2620 1000 0 1 {name=l185 sig_type=std_logic lab=n2}
C {lab_pin.sym} 2660 1000 0 0 {name=l186 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 2960 -400 0 0 {name=MNDA2 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2980 -430 0 0 {name=l187 sig_type=std_logic lab=na2}
C {lab_pin.sym} 2980 -370 0 0 {name=l188 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2940 -400 0 1 {name=l189 sig_type=std_logic lab=n2}
C {lab_pin.sym} 2980 -400 0 0 {name=l190 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 2960 -200 0 0 {name=RU2 w=0.5u l=20u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2960 -230 0 0 {name=l191 sig_type=std_logic lab=ua2}
C {lab_pin.sym} 2960 -170 0 0 {name=l192 sig_type=std_logic lab=dr2}
C {sg13g2_pr/rppd.sym} 2960 0 0 0 {name=RN2 w=0.5u l=28u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2960 -30 0 0 {name=l193 sig_type=std_logic lab=na2}
C {lab_pin.sym} 2960 30 0 0 {name=l194 sig_type=std_logic lab=dr2}
C {sg13g2_pr/cap_cmim.sym} 2960 200 0 0 {name=CD2 model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} 2960 170 0 0 {name=l195 sig_type=std_logic lab=dr2}
C {lab_pin.sym} 2960 230 0 0 {name=l196 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 2960 400 0 0 {name=MPDB2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2980 370 0 0 {name=l197 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2980 430 0 0 {name=l198 sig_type=std_logic lab=d2}
C {lab_pin.sym} 2940 400 0 1 {name=l199 sig_type=std_logic lab=dr2}
C {lab_pin.sym} 2980 400 0 0 {name=l200 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 2960 600 0 0 {name=MNDB2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2980 570 0 0 {name=l201 sig_type=std_logic lab=d2}
C {lab_pin.sym} 2980 630 0 0 {name=l202 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2940 600 0 1 {name=l203 sig_type=std_logic lab=dr2}
C {lab_pin.sym} 2980 600 0 0 {name=l204 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 3280 -400 0 0 {name=MPG1a l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3300 -430 0 0 {name=l205 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3300 -370 0 0 {name=l206 sig_type=std_logic lab=g1}
C {lab_pin.sym} 3260 -400 0 1 {name=l207 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3300 -400 0 0 {name=l208 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 3280 -200 0 0 {name=MPG1b l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3300 -230 0 0 {name=l209 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3300 -170 0 0 {name=l210 sig_type=std_logic lab=g1}
C {lab_pin.sym} 3260 -200 0 1 {name=l211 sig_type=std_logic lab=d1}
C {lab_pin.sym} 3300 -200 0 0 {name=l212 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 3280 0 0 0 {name=MNG1a l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3300 -30 0 0 {name=l213 sig_type=std_logic lab=g1}
C {lab_pin.sym} 3300 30 0 0 {name=l214 sig_type=std_logic lab=xG1}
C {lab_pin.sym} 3260 0 0 1 {name=l215 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3300 0 0 0 {name=l216 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 3280 200 0 0 {name=MNG1b l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3300 170 0 0 {name=l217 sig_type=std_logic lab=xG1}
C {lab_pin.sym} 3300 230 0 0 {name=l218 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3260 200 0 1 {name=l219 sig_type=std_logic lab=d1}
C {lab_pin.sym} 3300 200 0 0 {name=l220 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 3280 400 0 0 {name=MPGP1a l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3300 370 0 0 {name=l221 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3300 430 0 0 {name=l222 sig_type=std_logic lab=gp1}
C {lab_pin.sym} 3260 400 0 1 {name=l223 sig_type=std_logic lab=n1}
C {lab_pin.sym} 3300 400 0 0 {name=l224 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 3280 600 0 0 {name=MPGP1b l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3300 570 0 0 {name=l225 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3300 630 0 0 {name=l226 sig_type=std_logic lab=gp1}
C {lab_pin.sym} 3260 600 0 1 {name=l227 sig_type=std_logic lab=d1}
C {lab_pin.sym} 3300 600 0 0 {name=l228 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 3280 800 0 0 {name=MNGP1a l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3300 770 0 0 {name=l229 sig_type=std_logic lab=gp1}
C {lab_pin.sym} 3300 830 0 0 {name=l230 sig_type=std_logic lab=xGP1}
C {lab_pin.sym} 3260 800 0 1 {name=l231 sig_type=std_logic lab=n1}
C {lab_pin.sym} 3300 800 0 0 {name=l232 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 3280 1000 0 0 {name=MNGP1b l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3300 970 0 0 {name=l233 sig_type=std_logic lab=xGP1}
C {lab_pin.sym} 3300 1030 0 0 {name=l234 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3260 1000 0 1 {name=l235 sig_type=std_logic lab=d1}
C {lab_pin.sym} 3300 1000 0 0 {name=l236 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 3600 -400 0 0 {name=MPGP1t l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3620 -430 0 0 {name=l237 sig_type=std_logic lab=gp1}
C {lab_pin.sym} 3620 -370 0 0 {name=l238 sig_type=std_logic lab=xGP1}
C {lab_pin.sym} 3580 -400 0 1 {name=l239 sig_type=std_logic lab=d1}
C {lab_pin.sym} 3620 -400 0 0 {name=l240 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 3920 -400 0 0 {name=MPG2a l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3940 -430 0 0 {name=l241 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3940 -370 0 0 {name=l242 sig_type=std_logic lab=g2}
C {lab_pin.sym} 3900 -400 0 1 {name=l243 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3940 -400 0 0 {name=l244 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 3920 -200 0 0 {name=MPG2b l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3940 -230 0 0 {name=l245 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3940 -170 0 0 {name=l246 sig_type=std_logic lab=g2}
C {lab_pin.sym} 3900 -200 0 1 {name=l247 sig_type=std_logic lab=d2}
C {lab_pin.sym} 3940 -200 0 0 {name=l248 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 3920 0 0 0 {name=MNG2a l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3940 -30 0 0 {name=l249 sig_type=std_logic lab=g2}
C {lab_pin.sym} 3940 30 0 0 {name=l250 sig_type=std_logic lab=xG2}
C {lab_pin.sym} 3900 0 0 1 {name=l251 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3940 0 0 0 {name=l252 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 3920 200 0 0 {name=MNG2b l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3940 170 0 0 {name=l253 sig_type=std_logic lab=xG2}
C {lab_pin.sym} 3940 230 0 0 {name=l254 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3900 200 0 1 {name=l255 sig_type=std_logic lab=d2}
C {lab_pin.sym} 3940 200 0 0 {name=l256 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 3920 400 0 0 {name=MPGP2a l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3940 370 0 0 {name=l257 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3940 430 0 0 {name=l258 sig_type=std_logic lab=gp2}
C {lab_pin.sym} 3900 400 0 1 {name=l259 sig_type=std_logic lab=n2}
C {lab_pin.sym} 3940 400 0 0 {name=l260 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 3920 600 0 0 {name=MPGP2b l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3940 570 0 0 {name=l261 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3940 630 0 0 {name=l262 sig_type=std_logic lab=gp2}
C {lab_pin.sym} 3900 600 0 1 {name=l263 sig_type=std_logic lab=d2}
C {lab_pin.sym} 3940 600 0 0 {name=l264 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 3920 800 0 0 {name=MNGP2a l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3940 770 0 0 {name=l265 sig_type=std_logic lab=gp2}
C {lab_pin.sym} 3940 830 0 0 {name=l266 sig_type=std_logic lab=xGP2}
C {lab_pin.sym} 3900 800 0 1 {name=l267 sig_type=std_logic lab=n2}
C {lab_pin.sym} 3940 800 0 0 {name=l268 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 3920 1000 0 0 {name=MNGP2b l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3940 970 0 0 {name=l269 sig_type=std_logic lab=xGP2}
C {lab_pin.sym} 3940 1030 0 0 {name=l270 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3900 1000 0 1 {name=l271 sig_type=std_logic lab=d2}
C {lab_pin.sym} 3940 1000 0 0 {name=l272 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 4240 -400 0 0 {name=MPGP2t l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4260 -430 0 0 {name=l273 sig_type=std_logic lab=gp2}
C {lab_pin.sym} 4260 -370 0 0 {name=l274 sig_type=std_logic lab=xGP2}
C {lab_pin.sym} 4220 -400 0 1 {name=l275 sig_type=std_logic lab=d2}
C {lab_pin.sym} 4260 -400 0 0 {name=l276 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 4560 -400 0 0 {name=MNTOp1 l=0.45u w=1.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4580 -430 0 0 {name=l277 sig_type=std_logic lab=g1}
C {lab_pin.sym} 4580 -370 0 0 {name=l278 sig_type=std_logic lab=tp1}
C {lab_pin.sym} 4540 -400 0 1 {name=l279 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4580 -400 0 0 {name=l280 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 4560 -200 0 0 {name=MPTOp1 l=0.45u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4580 -230 0 0 {name=l281 sig_type=std_logic lab=g1}
C {lab_pin.sym} 4580 -170 0 0 {name=l282 sig_type=std_logic lab=tp1}
C {lab_pin.sym} 4540 -200 0 1 {name=l283 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4580 -200 0 0 {name=l284 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 4560 0 0 0 {name=MPPREp1 l=0.45u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4580 -30 0 0 {name=l285 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4580 30 0 0 {name=l286 sig_type=std_logic lab=up1}
C {lab_pin.sym} 4540 0 0 1 {name=l287 sig_type=std_logic lab=g1}
C {lab_pin.sym} 4580 0 0 0 {name=l288 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 4560 200 0 0 {name=MNPREp1 l=0.45u w=1.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4580 170 0 0 {name=l289 sig_type=std_logic lab=up1}
C {lab_pin.sym} 4580 230 0 0 {name=l290 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4540 200 0 1 {name=l291 sig_type=std_logic lab=g1}
C {lab_pin.sym} 4580 200 0 0 {name=l292 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 4560 400 0 0 {name=MPOp1 l=0.45u w=16u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4580 370 0 0 {name=l293 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4580 430 0 0 {name=l294 sig_type=std_logic lab=p1}
C {lab_pin.sym} 4540 400 0 1 {name=l295 sig_type=std_logic lab=tp1}
C {lab_pin.sym} 4580 400 0 0 {name=l296 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 4560 600 0 0 {name=MNOp1 l=0.45u w=8u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4580 570 0 0 {name=l297 sig_type=std_logic lab=p1}
C {lab_pin.sym} 4580 630 0 0 {name=l298 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4540 600 0 1 {name=l299 sig_type=std_logic lab=tp1}
C {lab_pin.sym} 4580 600 0 0 {name=l300 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 4560 800 0 0 {name=MPOp1b l=0.45u w=16u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4580 770 0 0 {name=l301 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4580 830 0 0 {name=l302 sig_type=std_logic lab=p1b}
C {lab_pin.sym} 4540 800 0 1 {name=l303 sig_type=std_logic lab=up1}
C {lab_pin.sym} 4580 800 0 0 {name=l304 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 4560 1000 0 0 {name=MNOp1b l=0.45u w=8u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4580 970 0 0 {name=l305 sig_type=std_logic lab=p1b}
C {lab_pin.sym} 4580 1030 0 0 {name=l306 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4540 1000 0 1 {name=l307 sig_type=std_logic lab=up1}
C {lab_pin.sym} 4580 1000 0 0 {name=l308 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 4880 -400 0 0 {name=MNTOp1p l=0.45u w=1.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4900 -430 0 0 {name=l309 sig_type=std_logic lab=gp1}
C {lab_pin.sym} 4900 -370 0 0 {name=l310 sig_type=std_logic lab=tp1p}
C {lab_pin.sym} 4860 -400 0 1 {name=l311 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4900 -400 0 0 {name=l312 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 4880 -200 0 0 {name=MPTOp1p l=0.45u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4900 -230 0 0 {name=l313 sig_type=std_logic lab=gp1}
C {lab_pin.sym} 4900 -170 0 0 {name=l314 sig_type=std_logic lab=tp1p}
C {lab_pin.sym} 4860 -200 0 1 {name=l315 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4900 -200 0 0 {name=l316 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 4880 0 0 0 {name=MPPREp1p l=0.45u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4900 -30 0 0 {name=l317 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4900 30 0 0 {name=l318 sig_type=std_logic lab=up1p}
C {lab_pin.sym} 4860 0 0 1 {name=l319 sig_type=std_logic lab=gp1}
C {lab_pin.sym} 4900 0 0 0 {name=l320 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 4880 200 0 0 {name=MNPREp1p l=0.45u w=1.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4900 170 0 0 {name=l321 sig_type=std_logic lab=up1p}
C {lab_pin.sym} 4900 230 0 0 {name=l322 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4860 200 0 1 {name=l323 sig_type=std_logic lab=gp1}
C {lab_pin.sym} 4900 200 0 0 {name=l324 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 4880 400 0 0 {name=MPOp1p l=0.45u w=8u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4900 370 0 0 {name=l325 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4900 430 0 0 {name=l326 sig_type=std_logic lab=p1p}
C {lab_pin.sym} 4860 400 0 1 {name=l327 sig_type=std_logic lab=tp1p}
C {lab_pin.sym} 4900 400 0 0 {name=l328 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 4880 600 0 0 {name=MNOp1p l=0.45u w=4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4900 570 0 0 {name=l329 sig_type=std_logic lab=p1p}
C {lab_pin.sym} 4900 630 0 0 {name=l330 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4860 600 0 1 {name=l331 sig_type=std_logic lab=tp1p}
C {lab_pin.sym} 4900 600 0 0 {name=l332 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 4880 800 0 0 {name=MPOp1pb l=0.45u w=8u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4900 770 0 0 {name=l333 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4900 830 0 0 {name=l334 sig_type=std_logic lab=p1pb}
C {lab_pin.sym} 4860 800 0 1 {name=l335 sig_type=std_logic lab=up1p}
C {lab_pin.sym} 4900 800 0 0 {name=l336 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 4880 1000 0 0 {name=MNOp1pb l=0.45u w=4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4900 970 0 0 {name=l337 sig_type=std_logic lab=p1pb}
C {lab_pin.sym} 4900 1030 0 0 {name=l338 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4860 1000 0 1 {name=l339 sig_type=std_logic lab=up1p}
C {lab_pin.sym} 4900 1000 0 0 {name=l340 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 5200 -400 0 0 {name=MNTOp2 l=0.45u w=1.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 5220 -430 0 0 {name=l341 sig_type=std_logic lab=g2}
C {lab_pin.sym} 5220 -370 0 0 {name=l342 sig_type=std_logic lab=tp2}
C {lab_pin.sym} 5180 -400 0 1 {name=l343 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 5220 -400 0 0 {name=l344 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 5200 -200 0 0 {name=MPTOp2 l=0.45u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 5220 -230 0 0 {name=l345 sig_type=std_logic lab=g2}
C {lab_pin.sym} 5220 -170 0 0 {name=l346 sig_type=std_logic lab=tp2}
C {lab_pin.sym} 5180 -200 0 1 {name=l347 sig_type=std_logic lab=vss}
C {lab_pin.sym} 5220 -200 0 0 {name=l348 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 5200 0 0 0 {name=MPPREp2 l=0.45u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 5220 -30 0 0 {name=l349 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 5220 30 0 0 {name=l350 sig_type=std_logic lab=up2}
C {lab_pin.sym} 5180 0 0 1 {name=l351 sig_type=std_logic lab=g2}
C {lab_pin.sym} 5220 0 0 0 {name=l352 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 5200 200 0 0 {name=MNPREp2 l=0.45u w=1.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 5220 170 0 0 {name=l353 sig_type=std_logic lab=up2}
C {lab_pin.sym} 5220 230 0 0 {name=l354 sig_type=std_logic lab=vss}
C {lab_pin.sym} 5180 200 0 1 {name=l355 sig_type=std_logic lab=g2}
C {lab_pin.sym} 5220 200 0 0 {name=l356 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 5200 400 0 0 {name=MPOp2 l=0.45u w=16u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 5220 370 0 0 {name=l357 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 5220 430 0 0 {name=l358 sig_type=std_logic lab=p2}
C {lab_pin.sym} 5180 400 0 1 {name=l359 sig_type=std_logic lab=tp2}
C {lab_pin.sym} 5220 400 0 0 {name=l360 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 5200 600 0 0 {name=MNOp2 l=0.45u w=8u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 5220 570 0 0 {name=l361 sig_type=std_logic lab=p2}
C {lab_pin.sym} 5220 630 0 0 {name=l362 sig_type=std_logic lab=vss}
C {lab_pin.sym} 5180 600 0 1 {name=l363 sig_type=std_logic lab=tp2}
C {lab_pin.sym} 5220 600 0 0 {name=l364 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 5200 800 0 0 {name=MPOp2b l=0.45u w=16u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 5220 770 0 0 {name=l365 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 5220 830 0 0 {name=l366 sig_type=std_logic lab=p2b}
C {lab_pin.sym} 5180 800 0 1 {name=l367 sig_type=std_logic lab=up2}
C {lab_pin.sym} 5220 800 0 0 {name=l368 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 5200 1000 0 0 {name=MNOp2b l=0.45u w=8u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 5220 970 0 0 {name=l369 sig_type=std_logic lab=p2b}
C {lab_pin.sym} 5220 1030 0 0 {name=l370 sig_type=std_logic lab=vss}
C {lab_pin.sym} 5180 1000 0 1 {name=l371 sig_type=std_logic lab=up2}
C {lab_pin.sym} 5220 1000 0 0 {name=l372 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 5520 -400 0 0 {name=MNTOp2p l=0.45u w=1.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 5540 -430 0 0 {name=l373 sig_type=std_logic lab=gp2}
C {lab_pin.sym} 5540 -370 0 0 {name=l374 sig_type=std_logic lab=tp2p}
C {lab_pin.sym} 5500 -400 0 1 {name=l375 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 5540 -400 0 0 {name=l376 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 5520 -200 0 0 {name=MPTOp2p l=0.45u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 5540 -230 0 0 {name=l377 sig_type=std_logic lab=gp2}
C {lab_pin.sym} 5540 -170 0 0 {name=l378 sig_type=std_logic lab=tp2p}
C {lab_pin.sym} 5500 -200 0 1 {name=l379 sig_type=std_logic lab=vss}
C {lab_pin.sym} 5540 -200 0 0 {name=l380 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 5520 0 0 0 {name=MPPREp2p l=0.45u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 5540 -30 0 0 {name=l381 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 5540 30 0 0 {name=l382 sig_type=std_logic lab=up2p}
C {lab_pin.sym} 5500 0 0 1 {name=l383 sig_type=std_logic lab=gp2}
C {lab_pin.sym} 5540 0 0 0 {name=l384 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 5520 200 0 0 {name=MNPREp2p l=0.45u w=1.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 5540 170 0 0 {name=l385 sig_type=std_logic lab=up2p}
C {lab_pin.sym} 5540 230 0 0 {name=l386 sig_type=std_logic lab=vss}
C {lab_pin.sym} 5500 200 0 1 {name=l387 sig_type=std_logic lab=gp2}
C {lab_pin.sym} 5540 200 0 0 {name=l388 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 5520 400 0 0 {name=MPOp2p l=0.45u w=12u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 5540 370 0 0 {name=l389 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 5540 430 0 0 {name=l390 sig_type=std_logic lab=p2p}
C {lab_pin.sym} 5500 400 0 1 {name=l391 sig_type=std_logic lab=tp2p}
C {lab_pin.sym} 5540 400 0 0 {name=l392 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 5520 600 0 0 {name=MNOp2p l=0.45u w=6u ng=3 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 5540 570 0 0 {name=l393 sig_type=std_logic lab=p2p}
C {lab_pin.sym} 5540 630 0 0 {name=l394 sig_type=std_logic lab=vss}
C {lab_pin.sym} 5500 600 0 1 {name=l395 sig_type=std_logic lab=tp2p}
C {lab_pin.sym} 5540 600 0 0 {name=l396 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 5520 800 0 0 {name=MPOp2pb l=0.45u w=4u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 5540 770 0 0 {name=l397 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 5540 830 0 0 {name=l398 sig_type=std_logic lab=p2pb}
C {lab_pin.sym} 5500 800 0 1 {name=l399 sig_type=std_logic lab=up2p}
C {lab_pin.sym} 5540 800 0 0 {name=l400 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 5520 1000 0 0 {name=MNOp2pb l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 5540 970 0 0 {name=l401 sig_type=std_logic lab=p2pb}
C {lab_pin.sym} 5540 1030 0 0 {name=l402 sig_type=std_logic lab=vss}
C {lab_pin.sym} 5500 1000 0 1 {name=l403 sig_type=std_logic lab=up2p}
C {lab_pin.sym} 5540 1000 0 0 {name=l404 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 5840 -400 0 0 {name=CWp1 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 5840 -430 0 0 {name=l405 sig_type=std_logic lab=p1}
C {lab_pin.sym} 5840 -370 0 0 {name=l406 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 5840 -200 0 0 {name=CWp1b model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 5840 -230 0 0 {name=l407 sig_type=std_logic lab=p1b}
C {lab_pin.sym} 5840 -170 0 0 {name=l408 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 5840 0 0 0 {name=CWp1p model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 5840 -30 0 0 {name=l409 sig_type=std_logic lab=p1p}
C {lab_pin.sym} 5840 30 0 0 {name=l410 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 5840 200 0 0 {name=CWp1pb model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 5840 170 0 0 {name=l411 sig_type=std_logic lab=p1pb}
C {lab_pin.sym} 5840 230 0 0 {name=l412 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 5840 400 0 0 {name=CWp2 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 5840 370 0 0 {name=l413 sig_type=std_logic lab=p2}
C {lab_pin.sym} 5840 430 0 0 {name=l414 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 5840 600 0 0 {name=CWp2b model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 5840 570 0 0 {name=l415 sig_type=std_logic lab=p2b}
C {lab_pin.sym} 5840 630 0 0 {name=l416 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 5840 800 0 0 {name=CWp2p model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 5840 770 0 0 {name=l417 sig_type=std_logic lab=p2p}
C {lab_pin.sym} 5840 830 0 0 {name=l418 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 5840 1000 0 0 {name=CWp2pb model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 5840 970 0 0 {name=l419 sig_type=std_logic lab=p2pb}
C {lab_pin.sym} 5840 1030 0 0 {name=l420 sig_type=std_logic lab=vss}
T {drives one NOR and two pass gates} 460 -360 0 0 0.2 0.2 {}
T {half the PMOS width, even edges} 460 -160 0 0 0.2 0.2 {}
T {slow path, small} 460 40 0 0 0.2 0.2 {}
T {half the PMOS width, even edges} 460 240 0 0 0.2 0.2 {}
T {master, open while ck is high} 780 -360 0 0 0.2 0.2 {}
T {twice the NMOS, symmetric pass} 780 -160 0 0 0.2 0.2 {}
T {small, clear by en low} 780 40 0 0 0.2 0.2 {}
T {as MPM1a} 780 240 0 0 0.2 0.2 {}
T {as MPM1a} 780 440 0 0 0.2 0.2 {}
T {as MPM1a} 780 640 0 0 0.2 0.2 {}
T {ties the stack node in power-down} 780 840 0 0 0.2 0.2 {}
T {weak keeper} 780 1040 0 0 0.2 0.2 {}
T {long, loses to the pass gate} 1100 -360 0 0 0.2 0.2 {}
T {slave, open while ck is low} 1420 -360 0 0 0.2 0.2 {}
T {twice the NMOS, symmetric pass} 1420 -160 0 0 0.2 0.2 {}
T {2x for the PMOS stack} 1420 40 0 0 0.2 0.2 {}
T {as MPS1a} 1420 240 0 0 0.2 0.2 {}
T {small, slow path} 1420 440 0 0 0.2 0.2 {}
T {clears ens at once when en falls} 1420 640 0 0 0.2 0.2 {}
T {ties the stack node in power-down} 1420 840 0 0 0.2 0.2 {}
T {weak keeper} 1420 1040 0 0 0.2 0.2 {}
T {long, loses to the pass gate} 1740 -360 0 0 0.2 0.2 {}
T {drives both NOR gates} 1740 -160 0 0 0.2 0.2 {}
T {half the PMOS width, even edges} 1740 40 0 0 0.2 0.2 {}
T {phase 1 request} 2060 -360 0 0 0.2 0.2 {}
T {3x the NMOS for the three-high stack} 2060 -160 0 0 0.2 0.2 {}
T {clock nearest the output, fastest place} 2060 40 0 0 0.2 0.2 {}
T {minimum useful, parallel pull-down} 2060 240 0 0 0.2 0.2 {}
T {as MNN1a} 2060 440 0 0 0.2 0.2 {}
T {as MNN1a} 2060 640 0 0 0.2 0.2 {}
T {stack ties, no current path} 2060 840 0 0 0.2 0.2 {}
T {minimum, carries no current} 2060 1040 0 0 0.2 0.2 {}
T {phase 2 request} 2380 -360 0 0 0.2 0.2 {}
T {3x the NMOS for the three-high stack} 2380 -160 0 0 0.2 0.2 {}
T {clock nearest the output, fastest place} 2380 40 0 0 0.2 0.2 {}
T {minimum useful, parallel pull-down} 2380 240 0 0 0.2 0.2 {}
T {as MNN2a} 2380 440 0 0 0.2 0.2 {}
T {as MNN2a} 2380 640 0 0 0.2 0.2 {}
T {stack ties, no current path} 2380 840 0 0 0.2 0.2 {}
T {minimum, carries no current} 2380 1040 0 0 0.2 0.2 {}
T {wide, so the series device sets the delay} 2700 -360 0 0 0.2 0.2 {}
T {wide, so the series device sets the delay} 2700 -160 0 0 0.2 0.2 {}
T {rppd 10 kOhm, advanced copy leads by 1.3 to 2.5 ns} 2700 40 0 0 0.2 0.2 {}
T {rppd 14 kOhm, non-overlap 2.4 to 4.0 ns} 2700 240 0 0 0.2 0.2 {}
T {about 150 fF, swamps the device parasitics} 2700 440 0 0 0.2 0.2 {}
T {squares the RC edge} 2700 640 0 0 0.2 0.2 {}
T {half the PMOS width, even edges} 2700 840 0 0 0.2 0.2 {}
T {wide, so the series device sets the delay} 2700 1040 0 0 0.2 0.2 {}
T {wide, so the series device sets the delay} 3020 -360 0 0 0.2 0.2 {}
T {rppd 10 kOhm, advanced copy leads by 1.3 to 2.5 ns} 3020 -160 0 0 0.2 0.2 {}
T {rppd 14 kOhm, non-overlap 2.4 to 4.0 ns} 3020 40 0 0 0.2 0.2 {}
T {about 150 fF, swamps the device parasitics} 3020 240 0 0 0.2 0.2 {}
T {squares the RC edge} 3020 440 0 0 0.2 0.2 {}
T {half the PMOS width, even edges} 3020 640 0 0 0.2 0.2 {}
T {tied input matches the stack of the other gate} 3340 -360 0 0 0.2 0.2 {}
T {same as the other PMOS} 3340 -160 0 0 0.2 0.2 {}
T {stacked pair, same size in both gates} 3340 40 0 0 0.2 0.2 {}
T {switching input, same place in both gates} 3340 240 0 0 0.2 0.2 {}
T {drives a pass gate and an inverter} 3340 440 0 0 0.2 0.2 {}
T {same as the other PMOS} 3340 640 0 0 0.2 0.2 {}
T {stacked pair, same size in both gates} 3340 840 0 0 0.2 0.2 {}
T {switching input, same place in both gates} 3340 1040 0 0 0.2 0.2 {}
T {ties the stack node while both inputs are low} 3660 -360 0 0 0.2 0.2 {}
T {tied input matches the stack of the other gate} 3980 -360 0 0 0.2 0.2 {}
T {same as the other PMOS} 3980 -160 0 0 0.2 0.2 {}
T {stacked pair, same size in both gates} 3980 40 0 0 0.2 0.2 {}
T {switching input, same place in both gates} 3980 240 0 0 0.2 0.2 {}
T {drives a pass gate and an inverter} 3980 440 0 0 0.2 0.2 {}
T {same as the other PMOS} 3980 640 0 0 0.2 0.2 {}
T {stacked pair, same size in both gates} 3980 840 0 0 0.2 0.2 {}
T {switching input, same place in both gates} 3980 1040 0 0 0.2 0.2 {}
T {ties the stack node while both inputs are low} 4300 -360 0 0 0.2 0.2 {}
T {always on, delay of one inverter} 4620 -360 0 0 0.2 0.2 {}
T {twice the NMOS, symmetric pass} 4620 -160 0 0 0.2 0.2 {}
T {matches the pass gate delay} 4620 40 0 0 0.2 0.2 {}
T {half the PMOS width, even edges} 4620 240 0 0 0.2 0.2 {}
T {0.4 pF in under 1 ns} 4620 440 0 0 0.2 0.2 {}
T {half the PMOS, falls faster than it rises} 4620 640 0 0 0.2 0.2 {}
T {0.4 pF in under 1 ns} 4620 840 0 0 0.2 0.2 {}
T {half the PMOS} 4620 1040 0 0 0.2 0.2 {}
T {always on, delay of one inverter} 4940 -360 0 0 0.2 0.2 {}
T {twice the NMOS, symmetric pass} 4940 -160 0 0 0.2 0.2 {}
T {matches the pass gate delay} 4940 40 0 0 0.2 0.2 {}
T {half the PMOS width, even edges} 4940 240 0 0 0.2 0.2 {}
T {0.2 pF in under 1 ns} 4940 440 0 0 0.2 0.2 {}
T {half the PMOS, falls faster than it rises} 4940 640 0 0 0.2 0.2 {}
T {0.2 pF in under 1 ns} 4940 840 0 0 0.2 0.2 {}
T {half the PMOS} 4940 1040 0 0 0.2 0.2 {}
T {always on, delay of one inverter} 5260 -360 0 0 0.2 0.2 {}
T {twice the NMOS, symmetric pass} 5260 -160 0 0 0.2 0.2 {}
T {matches the pass gate delay} 5260 40 0 0 0.2 0.2 {}
T {half the PMOS width, even edges} 5260 240 0 0 0.2 0.2 {}
T {0.4 pF in under 1 ns} 5260 440 0 0 0.2 0.2 {}
T {half the PMOS, falls faster than it rises} 5260 640 0 0 0.2 0.2 {}
T {0.4 pF in under 1 ns} 5260 840 0 0 0.2 0.2 {}
T {half the PMOS} 5260 1040 0 0 0.2 0.2 {}
T {always on, delay of one inverter} 5580 -360 0 0 0.2 0.2 {}
T {twice the NMOS, symmetric pass} 5580 -160 0 0 0.2 0.2 {}
T {matches the pass gate delay} 5580 40 0 0 0.2 0.2 {}
T {half the PMOS width, even edges} 5580 240 0 0 0.2 0.2 {}
T {0.3 pF in under 1 ns} 5580 440 0 0 0.2 0.2 {}
T {half the PMOS, falls faster than it rises} 5580 640 0 0 0.2 0.2 {}
T {0.1 pF in under 1 ns} 5580 840 0 0 0.2 0.2 {}
T {half the PMOS} 5580 1040 0 0 0.2 0.2 {}
T {line to the switches} 5900 -360 0 0 0.2 0.2 {}
T {line to the switches} 5900 -160 0 0 0.2 0.2 {}
T {line to the switches} 5900 40 0 0 0.2 0.2 {}
T {line to the switches} 5900 240 0 0 0.2 0.2 {}
T {line to the switches} 5900 440 0 0 0.2 0.2 {}
T {line to the switches} 5900 640 0 0 0.2 0.2 {}
T {line to the switches} 5900 840 0 0 0.2 0.2 {}
T {line to the switches} 5900 1040 0 0 0.2 0.2 {}
