bias_start: bias generator start-up, both speeds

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

* Load each output with an ota diode
.subckt load vdd port
xm port port vdd vdd sg13_hv_pmos w=10u l=1u ng=1 m=1
.ends
vm1 lm ibmain 0
vm2 la ibauxn 0
vm3 lp ibauxp 0
vm4 lc ibcm 0
x1 vdd lm load
x2 vdd la load
x3 vdd lp load
x4 vdd lc load
xdut vdd vss pd pdb fast fastb ibmain ibauxn ibauxp ibcm bias

.control
let worst = 0

* Time every output to 1% of its final value, from the step at tp
foreach speed 0 1
  foreach pdi 0 1
    alterparam fs=$speed
    alterparam pdi=$pdi
    reset
    tran 1n 6u
    let t = 0
    foreach out vm1 vm2 vm3 vm4
      let iout = i($out)
      let tout = vecmax((abs(iout/iout[length(iout)-1] - 1) gt 0.01) * (time - 100n))
      let t = (t + tout + abs(t - tout))/2
    end
    set start = "zero state"
    if $pdi = 1
      set start = "power-down"
    end
    let iend = i(vm1)[length(time)-1]
    let ns = t*1e9
    echo "fast=$speed from $start: start $&ns ns, final $&iend A"
    let worst = (worst + ns + abs(worst - ns))/2
  end
end
echo "start_ns = $&worst"
.endc
.end
