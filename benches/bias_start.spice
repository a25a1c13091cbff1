bias_start: bias generator start-up and output currents, both speeds

.param sup={vdd} fs=1 pdi=1 tp=100n
.options method=gear reltol=1e-4

* Step supplies and controls at tp with 1 ns edges
* With pdi=1 the supply is up and pd falls (start from power-down).
* With pdi=0 every node starts at 0 V and the supply steps up with pd low (zero state).
vdd vdd 0 pwl(0 {sup*pdi} {tp} {sup*pdi} {tp+1n} {sup})
vss vss 0 0
vpd pd 0 pwl(0 {sup*pdi} {tp} {sup*pdi} {tp+1n} 0)
vpdb pdb 0 pwl(0 0 {tp} 0 {tp+1n} {sup})
vfast fast 0 pwl(0 {sup*fs*pdi} {tp} {sup*fs*pdi} {tp+1n} {sup*fs})
vfastb fastb 0 pwl(0 {sup*(1-fs)*pdi} {tp} {sup*(1-fs)*pdi} {tp+1n} {sup*(1-fs)})

xdut vdd vss pd pdb fast fastb ibmain ibauxn ibauxp ibcm bias

* consumers, copied from the amplifier with their sizes; their drains go to vss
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

.control
let worst = 0
let spread = 0

* Time every output to 1% of its final value, from the step at tp
foreach speed 0 1
  foreach pdi 0 1
    alterparam fs=$speed
    alterparam pdi=$pdi
    reset
    tran 1n 6u
    let t = 0

    * nominal output current, 10 uA at 2 MS/s and 1 uA at 200 kS/s
    let nominal = 1e-6
    if $speed = 1
      let nominal = 10e-6
    end
    foreach out vm1 vm2 vm3 vm4
      let iout = i($out)
      let iend = iout[length(iout)-1]
      let tout = vecmax((abs(iout/iend - 1) gt 0.01) * (time - 100n))
      let t = (t + tout + abs(t - tout))/2
      let dev = abs(abs(iend)/nominal - 1)*100
      let spread = (spread + dev + abs(spread - dev))/2
      echo "# fast=$speed pdi=$pdi $out: final $&iend A, $&dev % from nominal"
    end
    set start = "zero state"
    if $pdi = 1
      set start = "power-down"
    end
    let ns = t*1e9
    echo "fast=$speed from $start: start $&ns ns"
    let worst = (worst + ns + abs(worst - ns))/2
  end
end
echo "start_ns = $&worst"
echo "spread_pct = $&spread"
.endc
.end
