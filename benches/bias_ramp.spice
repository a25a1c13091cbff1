bias_ramp: bias generator start-up on slow supply ramps and after a supply dip, pd low

.param sup={vdd} tramp=20u dip=0 vlow=1.0
.options method=gear reltol=1e-4

* Ramp vdd from zero with pd held low and no nodeset. With dip=1 the supply then falls to
* vlow for 10 us, which stops the core, and ramps back in 20 us.
vdd vdd 0 pwl(0 0 {tramp} {sup} {tramp+10u} {sup} {tramp+11u} {sup-dip*(sup-vlow)}
+ {tramp+21u} {sup-dip*(sup-vlow)} {tramp+41u} {sup})
vss vss 0 0
vpd pd 0 0
vfastb fastb 0 0

* pdb and fast come from level shifters on vdd in the channel, so they follow the supply
epdb pdb 0 vdd 0 1
efast fast 0 vdd 0 1

xdut vdd vss pd pdb fast fastb ibmain ibauxn ibauxp ibcm bias

* consumers
.include benches/bias_loads.spice

.control
let worst = 0
let spread = 0
let window = 20e-6

* Time every output to 5% of its final value, from the end of the last ramp
foreach case 20 200 0
  if $case = 0
    set label = "dip"
    set figure = "ibmain_dip_ua"
    alterparam tramp=20u
    alterparam dip=1
    let tend = 61e-6
  else
    set label = "ramp $case us"
    set figure = "ibmain_{$case}us_ua"
    alterparam tramp={$case}u
    alterparam dip=0
    let tend = $case*1e-6
  end
  reset
  let tstop = tend + window
  tran 10n $&tstop 0 100n
  let t = 0
  foreach out vm1 vm2 vm3 vm4
    let iout = i($out)
    let iend = iout[length(iout)-1]
    let tout = vecmax((abs(iout/iend - 1) gt 0.05) * (time - tend))

    * A core that settles more than 30% away from its 10 uA has stalled, not started
    let dev = abs(abs(iend)/10e-6 - 1)*100
    if dev > 30
      let tout = window
    end
    let t = (t + tout + abs(t - tout))/2
    let spread = (spread + dev + abs(spread - dev))/2
    echo "# $label $out: final $&iend A, $&dev % from nominal"
  end
  let us = t*1e6
  let ibmain = abs(i(vm1)[length(time)-1])*1e6
  echo "$figure = $&ibmain"
  echo "$label: start $&us us after the ramp"
  let worst = (worst + us + abs(worst - us))/2
end
echo "ramp_start_us = $&worst"
echo "ramp_final_pct = $&spread"
.endc
.end
