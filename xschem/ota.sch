v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Gain-boosted telescopic OTA with SC CMFB} 0 -400 0 0 0.8 0.8 {}
T {Telescopic core} -100 -120 0 0 0.3 0.3 {}
C {ota_main.sym} 0 0 0 0 {name=xmain}
C {lab_pin.sym} -100 0 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -100 20 0 0 {name=l2 lab=vss}
C {lab_pin.sym} -100 40 0 0 {name=l3 lab=inp}
C {lab_pin.sym} -100 60 0 0 {name=l4 lab=inn}
C {lab_pin.sym} 100 40 0 1 {name=l5 lab=outp}
C {lab_pin.sym} 100 60 0 1 {name=l6 lab=outn}
C {lab_pin.sym} -100 80 0 0 {name=l7 lab=ibmain}
C {lab_pin.sym} -100 100 0 0 {name=l8 lab=vcmfb}
C {lab_pin.sym} -100 120 0 0 {name=l9 lab=gnp}
C {lab_pin.sym} -100 140 0 0 {name=l10 lab=gnn}
C {lab_pin.sym} -100 160 0 0 {name=l11 lab=gpp}
C {lab_pin.sym} -100 180 0 0 {name=l12 lab=gpn}
C {lab_pin.sym} 100 80 0 1 {name=l13 lab=xp}
C {lab_pin.sym} 100 100 0 1 {name=l14 lab=xn}
C {lab_pin.sym} 100 120 0 1 {name=l15 lab=yp}
C {lab_pin.sym} 100 140 0 1 {name=l16 lab=yn}
C {lab_pin.sym} 100 160 0 1 {name=l17 lab=tail}
C {lab_pin.sym} -100 200 0 0 {name=l18 lab=vcmo}
C {lab_pin.sym} -100 220 0 0 {name=l19 lab=pd}
C {lab_pin.sym} 100 180 0 1 {name=l20 lab=pdb}
T {NMOS cascode boost, PMOS input} 500 -120 0 0 0.3 0.3 {}
C {ota_auxp.sym} 600 0 0 0 {name=xauxp}
C {lab_pin.sym} 500 0 0 0 {name=l21 lab=vdd}
C {lab_pin.sym} 500 20 0 0 {name=l22 lab=vss}
C {lab_pin.sym} 500 40 0 0 {name=l23 lab=xp}
C {lab_pin.sym} 500 60 0 0 {name=l24 lab=xn}
C {lab_pin.sym} 700 40 0 1 {name=l25 lab=gnp}
C {lab_pin.sym} 700 60 0 1 {name=l26 lab=gnn}
C {lab_pin.sym} 500 80 0 0 {name=l27 lab=ibauxn}
C {lab_pin.sym} 500 100 0 0 {name=l28 lab=pd}
C {lab_pin.sym} 500 120 0 0 {name=l29 lab=pdb}
C {lab_pin.sym} 500 140 0 0 {name=l29b lab=vcmo}
T {PMOS cascode boost, NMOS input} 1100 -120 0 0 0.3 0.3 {}
C {ota_auxn.sym} 1200 0 0 0 {name=xauxn}
C {lab_pin.sym} 1100 0 0 0 {name=l30 lab=vdd}
C {lab_pin.sym} 1100 20 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 1100 40 0 0 {name=l32 lab=yp}
C {lab_pin.sym} 1100 60 0 0 {name=l33 lab=yn}
C {lab_pin.sym} 1300 40 0 1 {name=l34 lab=gpp}
C {lab_pin.sym} 1300 60 0 1 {name=l35 lab=gpn}
C {lab_pin.sym} 1100 80 0 0 {name=l36 lab=vcmo}
C {lab_pin.sym} 1100 100 0 0 {name=l37 lab=ibauxp}
C {lab_pin.sym} 1100 120 0 0 {name=l38 lab=pd}
C {lab_pin.sym} 1100 140 0 0 {name=l39 lab=pdb}
T {Switched-capacitor CMFB} 1700 -120 0 0 0.3 0.3 {}
C {ota_cmfb.sym} 1800 0 0 0 {name=xcmfb}
C {lab_pin.sym} 1700 0 0 0 {name=l40 lab=vdd}
C {lab_pin.sym} 1700 20 0 0 {name=l41 lab=vss}
C {lab_pin.sym} 1700 40 0 0 {name=l42 lab=outp}
C {lab_pin.sym} 1700 60 0 0 {name=l43 lab=outn}
C {lab_pin.sym} 1900 40 0 1 {name=l44 lab=vcmfb}
C {lab_pin.sym} 1900 60 0 1 {name=l45 lab=vbref}
C {lab_pin.sym} 1700 80 0 0 {name=l46 lab=vcmo}
C {lab_pin.sym} 1700 100 0 0 {name=l47 lab=ibcm}
C {lab_pin.sym} 1700 120 0 0 {name=l48 lab=p1}
C {lab_pin.sym} 1700 140 0 0 {name=l49 lab=p2}
C {lab_pin.sym} 1700 160 0 0 {name=l50 lab=p2b}
C {lab_pin.sym} 1700 180 0 0 {name=l51 lab=pd}
C {lab_pin.sym} 1700 200 0 0 {name=l52 lab=pdb}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 30 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 60 0 0 {name=p3 lab=inp}
C {ipin.sym} -400 90 0 0 {name=p4 lab=inn}
C {opin.sym} -400 120 0 0 {name=p5 lab=outp}
C {opin.sym} -400 150 0 0 {name=p6 lab=outn}
C {ipin.sym} -400 180 0 0 {name=p7 lab=vcmo}
C {iopin.sym} -400 210 0 0 {name=p8 lab=ibmain}
C {iopin.sym} -400 240 0 0 {name=p9 lab=ibauxn}
C {iopin.sym} -400 270 0 0 {name=p10 lab=ibauxp}
C {iopin.sym} -400 300 0 0 {name=p11 lab=ibcm}
C {ipin.sym} -400 330 0 0 {name=p12 lab=p1}
C {ipin.sym} -400 360 0 0 {name=p13 lab=p1b}
C {ipin.sym} -400 390 0 0 {name=p14 lab=p2}
C {ipin.sym} -400 420 0 0 {name=p15 lab=p2b}
C {ipin.sym} -400 450 0 0 {name=p16 lab=pd}
