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

* consumers
.include benches/bias_loads.spice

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
