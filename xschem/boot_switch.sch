v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Bootstrapped sampling switch} -400 -620 0 0 0.4 0.4 {}
C {iopin.sym} -400 -380 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -360 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -340 0 0 {name=p3 lab=in}
C {opin.sym} -400 -320 0 0 {name=p4 lab=out}
C {ipin.sym} -400 -300 0 0 {name=p5 lab=ck}
C {ipin.sym} -400 -280 0 0 {name=p6 lab=ckb}
T {switch and boot capacitor} -100 -540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -300 0 0 {name=Msw l=0.45u w=32u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -330 0 1 {name=l7 lab=in}
C {lab_pin.sym} -20 -300 0 0 {name=l8 lab=gate}
C {lab_pin.sym} 20 -270 0 1 {name=l9 lab=out}
C {lab_pin.sym} 20 -300 0 1 {name=l10 lab=vss}
T {32 um in 4 fingers, because the rise of Ron with in (body effect) sets HD2 of a one-sided input at 3.0 V} 60 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -150 0 0 {name=Mbot l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -180 0 1 {name=l11 lab=in}
C {lab_pin.sym} -20 -150 0 0 {name=l12 lab=gate}
C {lab_pin.sym} 20 -120 0 1 {name=l13 lab=bot}
C {lab_pin.sym} 20 -150 0 1 {name=l14 lab=vss}
T {ties boot cap to in while on} 60 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -450 0 0 {name=Mbotck l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -480 0 1 {name=l15 lab=in}
C {lab_pin.sym} -20 -450 0 0 {name=l16 lab=ck}
C {lab_pin.sym} 20 -420 0 1 {name=l17 lab=bot}
C {lab_pin.sym} 20 -450 0 1 {name=l18 lab=vss}
T {holds bot at in from the ck edge, so bot and ctl stay above vss} 60 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 -300 0 0 {name=Cboot model=cap_cmim w=40u l=40u m=1 spiceprefix=X}
C {lab_pin.sym} 400 -330 0 1 {name=l19 lab=top}
C {lab_pin.sym} 400 -270 0 1 {name=l20 lab=bot}
T {2.4 pF, scaled with Msw, so Vgs stays within 7% of the boot level} 430 -310 0 0 0.2 0.2 {}
T {precharge while ck is low} -100 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 20 0 0 {name=Mtop l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -10 0 1 {name=l21 lab=top}
C {lab_pin.sym} -20 20 0 0 {name=l22 lab=gate}
C {lab_pin.sym} 20 50 0 1 {name=l23 lab=pre}
C {lab_pin.sym} 20 20 0 1 {name=l24 lab=top}
T {well on top, off when gate is boosted, charges top to pre} 60 10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 170 0 0 {name=Mprebot l=0.45u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 140 0 1 {name=l25 lab=bot}
C {lab_pin.sym} -20 170 0 0 {name=l26 lab=offb}
C {lab_pin.sym} 20 200 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 20 170 0 1 {name=l28 lab=vss}
T {bot falls with the gate; 6 um, as offb is one Vth low} 60 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 320 0 0 {name=Mdio l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 290 0 1 {name=l60 lab=vdd}
C {lab_pin.sym} -20 320 0 0 {name=l61 lab=vdd}
C {lab_pin.sym} 20 350 0 1 {name=l62 lab=pre}
C {lab_pin.sym} 20 320 0 1 {name=l63 lab=vss}
T {boots from vdd - Vth, so no pair exceeds vdd at 3.6 V} 60 310 0 0 0.2 0.2 {}
T {gate charge from boot capacitor} 400 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 20 0 0 {name=Mlift l=0.4u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -10 0 1 {name=l29 lab=top}
C {lab_pin.sym} 480 20 0 0 {name=l30 lab=ctl}
C {lab_pin.sym} 520 50 0 1 {name=l31 lab=gate}
C {lab_pin.sym} 520 20 0 1 {name=l32 lab=top}
T {8 um for the larger gate, rise within 1 ns} 560 10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 170 0 0 {name=Mctlup l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 520 140 0 1 {name=l33 lab=lim}
C {lab_pin.sym} 480 170 0 0 {name=l34 lab=ck}
C {lab_pin.sym} 520 200 0 1 {name=l35 lab=ctl}
C {lab_pin.sym} 520 170 0 1 {name=l36 lab=vdd}
T {holds Mlift off; from lim, ctl stays under vdd} 560 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 320 0 0 {name=Mctlck l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 520 290 0 1 {name=l37 lab=ctl}
C {lab_pin.sym} 480 320 0 0 {name=l38 lab=ck}
C {lab_pin.sym} 520 350 0 1 {name=l39 lab=bot}
C {lab_pin.sym} 520 320 0 1 {name=l40 lab=vss}
T {starts Mlift} 560 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 470 0 0 {name=Mctlgate l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 520 440 0 1 {name=l41 lab=ctl}
C {lab_pin.sym} 480 470 0 0 {name=l42 lab=gate}
C {lab_pin.sym} 520 500 0 1 {name=l43 lab=bot}
C {lab_pin.sym} 520 470 0 1 {name=l44 lab=vss}
T {holds ctl at bot at high in} 560 460 0 0 0.2 0.2 {}
T {gate pull-down} 900 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 20 0 0 {name=Mcasc l=0.45u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -10 0 1 {name=l45 lab=gate}
C {lab_pin.sym} 980 20 0 0 {name=l46 lab=lim}
C {lab_pin.sym} 1020 50 0 1 {name=l47 lab=casc}
C {lab_pin.sym} 1020 20 0 1 {name=l48 lab=vss}
T {keeps Vds of Mpull under vdd; on lim, so a dip of gate stays in the rating; 8 um for the lower drive and the larger gate} 1060 10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 170 0 0 {name=Mpull l=0.45u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 140 0 1 {name=l49 lab=casc}
C {lab_pin.sym} 980 170 0 0 {name=l50 lab=lim}
C {lab_pin.sym} 1020 200 0 1 {name=l51 lab=ck}
C {lab_pin.sym} 1020 170 0 1 {name=l52 lab=vss}
T {switched at its source by ck, so its gate sees no clock edge; 8 um, turn-off within 1 ns at ss_hot} 1060 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 620 0 0 {name=Mlimb l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 590 0 1 {name=l64 lab=ckb}
C {lab_pin.sym} -20 620 0 0 {name=l65 lab=lim}
C {lab_pin.sym} 20 650 0 1 {name=l66 lab=offb}
C {lab_pin.sym} 20 620 0 1 {name=l67 lab=vss}
T {offb rises only to lim - Vth, so the overshoot of ckb stops here} 60 610 0 0 0.2 0.2 {}
T {limited levels} 900 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 320 0 0 {name=Mdiolim l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 290 0 1 {name=l68 lab=vdd}
C {lab_pin.sym} 980 320 0 0 {name=l69 lab=vdd}
C {lab_pin.sym} 1020 350 0 1 {name=l70 lab=lim}
C {lab_pin.sym} 1020 320 0 1 {name=l71 lab=vss}
T {lim at vdd - Vth, the high level of ctl and the gate of the pull-downs} 1060 310 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1000 500 0 0 {name=Clim model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} 1000 470 0 1 {name=l72 lab=lim}
C {lab_pin.sym} 1000 530 0 1 {name=l73 lab=vss}
T {0.15 pF, holds lim against the kicks of Mcasc and Mpull} 1030 490 0 0 0.2 0.2 {}
