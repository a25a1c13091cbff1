ota_loop: amplifier loop gains in the p2 state

.include benches/fixtures.spice

* The loops are broken between the amplifier's sub-blocks, so the deck takes them from the ota
* netlist itself. The ota subcircuit in it is replaced by the signed-off cell and stays unused.
.include build/xschem/ota.spice

* x8, fast and ph2 select the case. vfix is the refresh capacitors' level, taken from a first .op.
* margin=1 closes the summing-node fixtures on the outputs so that the outputs sit at 1.2 V -+ swing.
.param x8=1 fast=1 ph2=1 vfix=0.413 margin=0 swing=0 rsum=1e12 fixp=0 fixn=0

* supplies and references
vdd vdd 0 {vdd}
vcmi vcmi 0 1.6
vcmo vcmo 0 1.2
vicm icm 0 1.0

* static clock levels, p2 state when ph2=1, p1 state when ph2=0
vp1 p1 0 {(1-ph2)*vdd}
vp1b p1b 0 {ph2*vdd}
vp1p p1p 0 {(1-ph2)*vdd}
vp1pb p1pb 0 {ph2*vdd}
vp2 p2 0 {ph2*vdd}
vp2b p2b 0 {(1-ph2)*vdd}
vsmp smp 0 {ph2*vdd}

* range, speed, power-down
vx8 x8 0 {x8*vdd}
vx8b x8b 0 {(1-x8)*vdd}
vfast fast 0 {fast*vdd}
vfastb fastb 0 {(1-fast)*vdd}
vpdh pdh 0 0
vpdhb pdhb 0 {vdd}

* bias, capacitor array and the converter's sampler
xbias vdd 0 pdh pdhb fast fastb ibmain ibauxn ibauxp ibcm bias
xcap vdd 0 bp bn xp xn outp outn vcmi vcmo p1 p1b p1p p1pb p2 p2b x8 x8b cap_array
xadc outp outn smp 0 sampler

* amplifier, wired as in ota.sch; dxp, dxn are the amplifier's own xp, xn
xmain vdd 0 ainp ainn outp outn ibmain vcmfbm gnpm gnnm gppm gpnm dxp dxn yp yn tail vcmo pdh pdb ota_main
xauxp vdd 0 dxp dxn gnp gnn ibauxn pdh pdb ota_auxp
xauxn vdd 0 yp yn gpp gpn vcmo ibauxp pdh pdb ota_auxn
xcmfb vdd 0 outp outn vcmfb vbref vcmo ibcm p1 p2 p2b pdh pdb ota_cmfb

* loop probes: series source and current injection, forward side first
vdp ainp xn dc 0 ac 0
idp 0 ainp dc 0 ac 0
vdn ainn xp dc 0 ac 0
idn 0 ainn dc 0 ac 0
vcp vcmfbm vcmfb dc 0 ac 0
icp 0 vcmfbm dc 0 ac 0
vgnp gnpm gnp dc 0 ac 0
ignp 0 gnpm dc 0 ac 0
vgnn gnnm gnn dc 0 ac 0
ignn 0 gnnm dc 0 ac 0
vgpp gppm gpp dc 0 ac 0
igpp 0 gppm dc 0 ac 0
vgpn gpnm gpn dc 0 ac 0
igpn 0 gpnm dc 0 ac 0

* summing-node fixtures, 1 TOhm to vcmi (0.04 Hz with 3.6 pF)
rsp xp resetp {rsum}
vsp resetp sfp {fixp}
rsn xn resetn {rsum}
vsn resetn sfn {fixn}
bsfp sfp 0 v = v(vcmi) + {margin}*(v(outp) - 1.2 + {swing})
bsfn sfn 0 v = v(vcmi) + {margin}*(v(outn) - 1.2 - {swing})

* bottom-plate fixtures, 2 TOhm each, so 1 TOhm once S3 shorts bp to bn
rbp bp icm 2e12
rbn bn icm 2e12

* CMFB fixtures, 1 TOhm and the refresh capacitors' level from each output
rfp outp fp 1e12
vfp fp vcmfb {vfix}
rfn outn fn 1e12
vfn fn vcmfb {vfix}

* start the range latch in the state that x8 asks for
.nodeset v(xcap.lat8)={x8*vdd} v(xcap.lat8b)={(1-x8)*vdd}

* No rshunt here: 1 TOhm to ground on every node would fight the 1 TOhm fixtures.
* gmin=1e-18 keeps the added junction conductances well below the fixtures' 1e-12 S.
* abstol=1e-15 solves the nodes behind 1 TOhm to 1 mV, and itl1=500 lets the direct .op finish.
* With the default 1 pA and 100 iterations, a servoed .op can fail outright.
.options method=gear gmin=1e-18 abstol=1e-15 itl1=500

.control
set num_threads=1

foreach speed 1 0

  * refresh level at this speed
  alterparam fast = $speed
  alterparam x8 = 1
  alterparam ph2 = 1
  alterparam margin = 0
  alterparam swing = 0
  alterparam fixp = 0
  alterparam fixn = 0
  reset
  op
  let vbref = v(vbref)
  let level = 1.2 - vbref
  alterparam vfix = $&level
  set refresh = $&level
  echo "# fast=$speed: vbref = $&vbref V, fixture source vcmo - vbref = $&level V"

  foreach gain 1 0
    foreach phase 1 0
      alterparam x8 = $gain
      alterparam ph2 = $phase
      alterparam fixp = 0
      alterparam fixn = 0
      alterparam vfix = $refresh
      reset
      set case = "fast=$speed x8=$gain p2=$phase"

      * servo the fixture sources
      * The real summing nodes are reset to vcmi in every p1 and the refresh capacitors restore
      * the charge on vcmfb every period, so leakage never builds up. Each fixture source is
      * therefore moved by its own node's error and the .op repeated, at most six times.
      * An .op that lands farther off than the best one so far is taken as another state, and the
      * next try starts again from the best one with 0.7 of the step. A node that barely follows its
      * source is held by something other than leakage, so the servo stops there.
      set fixp = 0
      set fixn = 0
      set fixcm = $refresh
      set bestbad = 1e9
      set step = 1
      op
      repeat 5
        let errp = v(xp) - 1.6
        let errn = v(xn) - 1.6
        let errcm = (v(outp) + v(outn))/2 - 1.2
        if abs(errp) lt 5e-3 and abs(errn) lt 5e-3 and abs(errcm) lt 10e-3
          break
        end
        let bad = abs(errp)/5e-3
        if abs(errn)/5e-3 gt bad
          let bad = abs(errn)/5e-3
        end
        if abs(errcm)/10e-3 gt bad
          let bad = abs(errcm)/10e-3
        end
        if bad gt 0.5*$bestbad and bad lt $bestbad
          break
        end
        if bad lt $bestbad
          set bestbad = $&bad
          set basep = $fixp
          set basen = $fixn
          set basecm = $fixcm
          set dp = $&errp
          set dn = $&errn
          set dcm = $&errcm
          set step = 1
        else
          let fraction = 0.7*$step
          set step = $&fraction
        end
        let fix = $basep - $step*($dp)
        set fixp = $&fix
        let fix = $basen - $step*($dn)
        set fixn = $&fix
        let fix = $basecm - $step*($dcm)
        set fixcm = $&fix
        echo "# servo $case: xp-vcmi = $&errp V, xn-vcmi = $&errn V, out cm-vcmo = $&errcm V, next sources $fixp V, $fixn V, $fixcm V"
        alterparam fixp = $fixp
        alterparam fixn = $fixn
        alterparam vfix = $fixcm
        reset
        op
      end
      echo "# servo $case: summing-node sources $fixp V, $fixn V, CMFB sources $fixcm V"

      * operating-point check
      let errp = v(xp) - 1.6
      let errn = v(xn) - 1.6
      let errcm = (v(outp) + v(outn))/2 - 1.2
      let vcmfbop = v(vcmfb)
      let latch = v(xcap.r8) gt 1.5
      echo "# op check $case: xp-vcmi = $&errp V, xn-vcmi = $&errn V, out cm-vcmo = $&errcm V, vcmfb = $&vcmfbop V"
      set okop = 0
      set sane = 0
      if abs(errp) lt 5e-3 and abs(errn) lt 5e-3 and abs(errcm) lt 10e-3
        set okop = 1
      else
        echo "# op check failed $case, its figures are left out"
      end
      if abs(errp) lt 0.1 and abs(errn) lt 0.1 and abs(errcm) lt 0.1
        set sane = 1
      end

      * the range latch is opaque in p2, so .op may leave it in the other state
      if latch ne $gain
        echo "# range latch did not follow x8 in $case, case left out"
        set okop = 0
        set sane = 0
      end

      * differential loop, p2 only
      if $sane = 1 and $phase = 1
        alter @vdp[acmag] = 1
        alter @vdn[acmag] = 1
        alter @vdn[acphase] = 180
        ac dec 10 1 10g
        let tv = -v(xn)/v(ainp)
        let adiff = (v(outp) - v(outn))/(v(ainp) - v(ainn))
        let gaindb = db(adiff[0])
        if $okop = 1
          echo "dc_gain_db = $&gaindb"
        else
          echo "# unchecked dc_gain_db = $&gaindb"
        end
        set vrun = $curplot
        alter @vdp[acmag] = 0
        alter @vdn[acmag] = 0
        alter @idp[acmag] = 1
        alter @idn[acmag] = 1
        alter @idn[acphase] = 180
        ac dec 10 1 10g
        alter @idp[acmag] = 0
        alter @idn[acmag] = 0
        let ti = i(vdp)/(1 - i(vdp))
        let tl = ({$vrun}.tv*ti - 1)/({$vrun}.tv + ti + 2)
        let tdb = db(tl)
        let tdb0 = tdb[0]
        let tph = 180/pi*cph(tl)
        meas ac loop_fu when tdb=0
        meas ac loop_ph find tph at=$&loop_fu
        let pm = 180 - abs(loop_ph - 180*floor(tph[0]/180 + 0.5))
        echo "# differential loop $case: T(1 Hz) = $&tdb0 dB, unity gain $&loop_fu Hz"
        if $okop = 1
          echo "pm_deg = $&pm"
        else
          echo "# unchecked pm_deg = $&pm"
        end
      end

      * common-mode loop
      if $sane = 1
        alter @vcp[acmag] = 1
        ac dec 10 1 10g
        let tv = -v(vcmfb)/v(vcmfbm)
        set vrun = $curplot
        alter @vcp[acmag] = 0
        alter @icp[acmag] = 1
        ac dec 10 1 10g
        alter @icp[acmag] = 0
        let ti = i(vcp)/(1 - i(vcp))
        let tl = ({$vrun}.tv*ti - 1)/({$vrun}.tv + ti + 2)
        let tdb = db(tl)
        let tdb0 = tdb[0]
        let tph = 180/pi*cph(tl)
        meas ac cm_fu when tdb=0
        meas ac cm_ph find tph at=$&cm_fu
        let pm = 180 - abs(cm_ph - 180*floor(tph[0]/180 + 0.5))
        echo "# common-mode loop $case: T(1 Hz) = $&tdb0 dB, unity gain $&cm_fu Hz"
        if $okop = 1
          echo "cm_pm_deg = $&pm"
        else
          echo "# unchecked cm_pm_deg = $&pm"
        end
      end

      * NMOS cascode boost loop
      if $sane = 1
        alter @vgnp[acmag] = 1
        alter @vgnn[acmag] = 1
        alter @vgnn[acphase] = 180
        ac dec 10 1 10g
        let tv = -v(gnp)/v(gnpm)
        set vrun = $curplot
        alter @vgnp[acmag] = 0
        alter @vgnn[acmag] = 0
        alter @ignp[acmag] = 1
        alter @ignn[acmag] = 1
        alter @ignn[acphase] = 180
        ac dec 10 1 10g
        alter @ignp[acmag] = 0
        alter @ignn[acmag] = 0
        let ti = i(vgnp)/(1 - i(vgnp))
        let tl = ({$vrun}.tv*ti - 1)/({$vrun}.tv + ti + 2)
        let tdb = db(tl)
        let tdb0 = tdb[0]
        let tph = 180/pi*cph(tl)
        meas ac bn_fu when tdb=0
        meas ac bn_ph find tph at=$&bn_fu
        let pm = 180 - abs(bn_ph - 180*floor(tph[0]/180 + 0.5))
        echo "# NMOS boost loop $case: T(1 Hz) = $&tdb0 dB, unity gain $&bn_fu Hz"
        if $okop = 1
          echo "boost_pm_deg = $&pm"
        else
          echo "# unchecked boost_pm_deg = $&pm"
        end
      end

      * PMOS cascode boost loop
      if $sane = 1
        alter @vgpp[acmag] = 1
        alter @vgpn[acmag] = 1
        alter @vgpn[acphase] = 180
        ac dec 10 1 10g
        let tv = -v(gpp)/v(gppm)
        set vrun = $curplot
        alter @vgpp[acmag] = 0
        alter @vgpn[acmag] = 0
        alter @igpp[acmag] = 1
        alter @igpn[acmag] = 1
        alter @igpn[acphase] = 180
        ac dec 10 1 10g
        alter @igpp[acmag] = 0
        alter @igpn[acmag] = 0
        let ti = i(vgpp)/(1 - i(vgpp))
        let tl = ({$vrun}.tv*ti - 1)/({$vrun}.tv + ti + 2)
        let tdb = db(tl)
        let tdb0 = tdb[0]
        let tph = 180/pi*cph(tl)
        meas ac bp_fu when tdb=0
        meas ac bp_ph find tph at=$&bp_fu
        let pm = 180 - abs(bp_ph - 180*floor(tph[0]/180 + 0.5))
        echo "# PMOS boost loop $case: T(1 Hz) = $&tdb0 dB, unity gain $&bp_fu Hz"
        if $okop = 1
          echo "boost_pm_deg = $&pm"
        else
          echo "# unchecked boost_pm_deg = $&pm"
        end
      end
      destroy all
    end
  end

  * saturation margins with the outputs at 0.7 V and 1.7 V, x8, p2
  * The summing-node fixtures return to the outputs less the wanted level, which closes a DC
  * loop around the amplifier. This .op feeds no .ac, so 1 GOhm is used to beat the switch leakage.
  alterparam x8 = 1
  alterparam ph2 = 1
  alterparam margin = 1
  alterparam rsum = 1e9
  alterparam fixp = 0
  alterparam fixn = 0
  alterparam vfix = $refresh
  foreach level 0.5 -0.5
    alterparam swing = $level
    reset
    op
    let errp = v(xp) - 1.6
    let errn = v(xn) - 1.6
    let erroutp = v(outp) - 1.2 + $level
    let erroutn = v(outn) - 1.2 - $level
    echo "# swing check fast=$speed outp = 1.2-($level): xp-vcmi = $&errp V, xn-vcmi = $&errn V, outp error $&erroutp V, outn error $&erroutn V"
    set okop = 0
    if abs(errp) lt 5e-3 and abs(errn) lt 5e-3 and abs(erroutp) lt 10e-3 and abs(erroutn) lt 10e-3
      set okop = 1
    end
    let worst = 10
    let m = abs(@n.xmain.xmp0.nsg13_hv_pmos[vds]) - abs(@n.xmain.xmp0.nsg13_hv_pmos[vdss])
    echo "# margin MP0 fast=$speed outp = 1.2-($level): $&m V"
    if m lt worst
      let worst = m
    end
    let m = abs(@n.xmain.xmp1.nsg13_hv_pmos[vds]) - abs(@n.xmain.xmp1.nsg13_hv_pmos[vdss])
    echo "# margin MP1 fast=$speed outp = 1.2-($level): $&m V"
    if m lt worst
      let worst = m
    end
    let m = abs(@n.xmain.xmp2.nsg13_hv_pmos[vds]) - abs(@n.xmain.xmp2.nsg13_hv_pmos[vdss])
    echo "# margin MP2 fast=$speed outp = 1.2-($level): $&m V"
    if m lt worst
      let worst = m
    end
    let m = abs(@n.xmain.xmp3.nsg13_hv_pmos[vds]) - abs(@n.xmain.xmp3.nsg13_hv_pmos[vdss])
    echo "# margin MP3 fast=$speed outp = 1.2-($level): $&m V"
    if m lt worst
      let worst = m
    end
    let m = abs(@n.xmain.xmp4.nsg13_hv_pmos[vds]) - abs(@n.xmain.xmp4.nsg13_hv_pmos[vdss])
    echo "# margin MP4 fast=$speed outp = 1.2-($level): $&m V"
    if m lt worst
      let worst = m
    end
    let m = abs(@n.xmain.xmn3.nsg13_hv_nmos[vds]) - abs(@n.xmain.xmn3.nsg13_hv_nmos[vdss])
    echo "# margin MN3 fast=$speed outp = 1.2-($level): $&m V"
    if m lt worst
      let worst = m
    end
    let m = abs(@n.xmain.xmn4.nsg13_hv_nmos[vds]) - abs(@n.xmain.xmn4.nsg13_hv_nmos[vdss])
    echo "# margin MN4 fast=$speed outp = 1.2-($level): $&m V"
    if m lt worst
      let worst = m
    end
    let m = abs(@n.xmain.xmn1.nsg13_hv_nmos[vds]) - abs(@n.xmain.xmn1.nsg13_hv_nmos[vdss])
    echo "# margin MN1 fast=$speed outp = 1.2-($level): $&m V"
    if m lt worst
      let worst = m
    end
    let m = abs(@n.xmain.xmn2.nsg13_hv_nmos[vds]) - abs(@n.xmain.xmn2.nsg13_hv_nmos[vdss])
    echo "# margin MN2 fast=$speed outp = 1.2-($level): $&m V"
    if m lt worst
      let worst = m
    end
    if $okop = 1
      echo "sat_margin_v = $&worst"
    else
      echo "# unchecked sat_margin_v = $&worst"
    end
    destroy all
  end
  alterparam margin = 0
  alterparam swing = 0
  alterparam rsum = 1e12
end
rusage time
.endc
.end
