* Bias output consumers

* Copied from the amplifier with their sizes. Their drains go to vss.
vm1 lm ibmain 0
vm2 la ibauxn 0
vm3 lp ibauxp 0
vm4 lc ibcm 0

* ibmain: tail mirror unit, tail and the vbn feed of the main amplifier
xmpd lm lm vdd vdd sg13_hv_pmos w=10u l=1u ng=1 m=1
xmp0 vss lm vdd vdd sg13_hv_pmos w=240u l=1u ng=24 m=1
xmpb vss lm vdd vdd sg13_hv_pmos w=40u l=1u ng=4 m=1

* ibauxn: mirror unit, tail, folds, sense tails and the vcn feed of the NMOS cascode boost
xmbd la la vdd vdd sg13_hv_pmos w=10u l=1u ng=1 m=1
xmb0 vss la vdd vdd sg13_hv_pmos w=10u l=1u ng=1 m=1
xmb7 vss la vdd vdd sg13_hv_pmos w=5u l=1u ng=1 m=1
xmb8 vss la vdd vdd sg13_hv_pmos w=5u l=1u ng=1 m=1
xmc5 vss la vdd vdd sg13_hv_pmos w=5u l=1u ng=1 m=1
xmc6 vss la vdd vdd sg13_hv_pmos w=5u l=1u ng=1 m=1
xmbr vss la vdd vdd sg13_hv_pmos w=10u l=1u ng=1 m=1

* ibauxp: mirror unit, tail feed, folds, sense tails and the level shift of the PMOS cascode boost
xmad lp lp vdd vdd sg13_hv_pmos w=10u l=1u ng=1 m=1
xmam vss lp vdd vdd sg13_hv_pmos w=10u l=1u ng=1 m=1
xma3 vss lp vdd vdd sg13_hv_pmos w=10u l=1u ng=1 m=1
xma4 vss lp vdd vdd sg13_hv_pmos w=10u l=1u ng=1 m=1
xmd5 vss lp vdd vdd sg13_hv_pmos w=5u l=1u ng=1 m=1
xmd6 vss lp vdd vdd sg13_hv_pmos w=5u l=1u ng=1 m=1
xmar vss lp vdd vdd sg13_hv_pmos w=10u l=1u ng=1 m=1

* ibcm: mirror unit and the refresh reference of the CMFB
xmcd lc lc vdd vdd sg13_hv_pmos w=10u l=1u ng=1 m=1
xmrm vss lc vdd vdd sg13_hv_pmos w=10u l=1u ng=1 m=1
