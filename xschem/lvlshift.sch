v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Level shifter} -200 -560 0 0 0.5 0.5 {}
C {iopin.sym} -120 -300 0 0 {name=p1 lab=vddl}
C {iopin.sym} -120 -280 0 0 {name=p2 lab=vddh}
C {iopin.sym} -120 -260 0 0 {name=p3 lab=vss}
C {ipin.sym} -120 -240 0 0 {name=p4 lab=a}
C {opin.sym} -120 -220 0 0 {name=p5 lab=y}
C {opin.sym} -120 -200 0 0 {name=p6 lab=yb}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -400 0 0 {name=MP1 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -430 0 0 {name=l1 sig_type=std_logic lab=vddl}
C {lab_pin.sym} 420 -370 0 0 {name=l2 sig_type=std_logic lab=ab}
C {lab_pin.sym} 380 -400 0 1 {name=l3 sig_type=std_logic lab=a}
C {lab_pin.sym} 420 -400 0 0 {name=l4 sig_type=std_logic lab=vddl}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 -200 0 0 {name=MN1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -230 0 0 {name=l5 sig_type=std_logic lab=ab}
C {lab_pin.sym} 420 -170 0 0 {name=l6 sig_type=std_logic lab=vss}
C {lab_pin.sym} 380 -200 0 1 {name=l7 sig_type=std_logic lab=a}
C {lab_pin.sym} 420 -200 0 0 {name=l8 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 -400 0 0 {name=MN2 l=0.45u w=4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 740 -430 0 0 {name=l9 sig_type=std_logic lab=sb}
C {lab_pin.sym} 740 -370 0 0 {name=l10 sig_type=std_logic lab=vss}
C {lab_pin.sym} 700 -400 0 1 {name=l11 sig_type=std_logic lab=a}
C {lab_pin.sym} 740 -400 0 0 {name=l12 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 -200 0 0 {name=MN3 l=0.45u w=4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 740 -230 0 0 {name=l13 sig_type=std_logic lab=s}
C {lab_pin.sym} 740 -170 0 0 {name=l14 sig_type=std_logic lab=vss}
C {lab_pin.sym} 700 -200 0 1 {name=l15 sig_type=std_logic lab=ab}
C {lab_pin.sym} 740 -200 0 0 {name=l16 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 0 0 0 {name=MP2 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 740 -30 0 0 {name=l17 sig_type=std_logic lab=vddh}
C {lab_pin.sym} 740 30 0 0 {name=l18 sig_type=std_logic lab=sb}
C {lab_pin.sym} 700 0 0 1 {name=l19 sig_type=std_logic lab=s}
C {lab_pin.sym} 740 0 0 0 {name=l20 sig_type=std_logic lab=vddh}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 200 0 0 {name=MP3 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 740 170 0 0 {name=l21 sig_type=std_logic lab=vddh}
C {lab_pin.sym} 740 230 0 0 {name=l22 sig_type=std_logic lab=s}
C {lab_pin.sym} 700 200 0 1 {name=l23 sig_type=std_logic lab=sb}
C {lab_pin.sym} 740 200 0 0 {name=l24 sig_type=std_logic lab=vddh}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 -400 0 0 {name=MP4 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 -430 0 0 {name=l25 sig_type=std_logic lab=vddh}
C {lab_pin.sym} 1060 -370 0 0 {name=l26 sig_type=std_logic lab=yi}
C {lab_pin.sym} 1020 -400 0 1 {name=l27 sig_type=std_logic lab=s}
C {lab_pin.sym} 1060 -400 0 0 {name=l28 sig_type=std_logic lab=vddh}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 -200 0 0 {name=MN4 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 -230 0 0 {name=l29 sig_type=std_logic lab=yi}
C {lab_pin.sym} 1060 -170 0 0 {name=l30 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 -200 0 1 {name=l31 sig_type=std_logic lab=s}
C {lab_pin.sym} 1060 -200 0 0 {name=l32 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 0 0 0 {name=MP5 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 -30 0 0 {name=l33 sig_type=std_logic lab=vddh}
C {lab_pin.sym} 1060 30 0 0 {name=l34 sig_type=std_logic lab=y}
C {lab_pin.sym} 1020 0 0 1 {name=l35 sig_type=std_logic lab=yi}
C {lab_pin.sym} 1060 0 0 0 {name=l36 sig_type=std_logic lab=vddh}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 200 0 0 {name=MN5 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 170 0 0 {name=l37 sig_type=std_logic lab=y}
C {lab_pin.sym} 1060 230 0 0 {name=l38 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 200 0 1 {name=l39 sig_type=std_logic lab=yi}
C {lab_pin.sym} 1060 200 0 0 {name=l40 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 400 0 0 {name=MP6 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 370 0 0 {name=l41 sig_type=std_logic lab=vddh}
C {lab_pin.sym} 1060 430 0 0 {name=l42 sig_type=std_logic lab=yb}
C {lab_pin.sym} 1020 400 0 1 {name=l43 sig_type=std_logic lab=s}
C {lab_pin.sym} 1060 400 0 0 {name=l44 sig_type=std_logic lab=vddh}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 600 0 0 {name=MN6 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 570 0 0 {name=l45 sig_type=std_logic lab=yb}
C {lab_pin.sym} 1060 630 0 0 {name=l46 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 600 0 1 {name=l47 sig_type=std_logic lab=s}
C {lab_pin.sym} 1060 600 0 0 {name=l48 sig_type=std_logic lab=vss}
T {wide, PMOS is near threshold at 1.08 V} 460 -360 0 0 0.2 0.2 {}
T {half the PMOS, NMOS is stronger at 1.08 V} 460 -160 0 0 0.2 0.2 {}
T {wide, flips with 1.08 V gate drive} 780 -360 0 0 0.2 0.2 {}
T {matches MN2} 780 -160 0 0 0.2 0.2 {}
T {weak, loses to MN2 at ss_cold} 780 40 0 0 0.2 0.2 {}
T {matches MP2} 780 240 0 0 0.2 0.2 {}
T {small, keeps s lightly loaded} 1100 -360 0 0 0.2 0.2 {}
T {half the PMOS} 1100 -160 0 0 0.2 0.2 {}
T {100 fF in about 1 ns} 1100 40 0 0 0.2 0.2 {}
T {half the PMOS} 1100 240 0 0 0.2 0.2 {}
T {100 fF in about 1 ns} 1100 440 0 0 0.2 0.2 {}
T {half the PMOS} 1100 640 0 0 0.2 0.2 {}
T {Both outputs are taken from s. Each edge of s needs one NMOS pull-down and one PMOS pull-up, so rising and falling delays match.} 1040 800 0 0 0.2 0.2 {}
