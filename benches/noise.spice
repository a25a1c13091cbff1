noise: input-referred noise estimate, x8, 2 MS/s

.include benches/fixtures.spice

* vfix is the refresh capacitors' level, taken from a first .op. fixp and fixn are the
* summing-node fixture sources, servoed onto vcmi.
.param vfix=0.4 fixp=0 fixn=0

* supplies and references
vdd vdd 0 {vdd}
vcmi vcmi 0 1.6
vcmo vcmo 0 1.2
vicm icm 0 1.0

* p2 state, x8, fast bias
vp1 p1 0 0
vp1b p1b 0 {vdd}
vp1p p1p 0 0
vp1pb p1pb 0 {vdd}
vp2 p2 0 {vdd}
vp2b p2b 0 0
vsmp smp 0 {vdd}
vx8 x8 0 {vdd}
vx8b x8b 0 0
vfast fast 0 {vdd}
vfastb fastb 0 0
vpdh pdh 0 0
vpdhb pdhb 0 {vdd}

* bias, capacitor array, amplifier and the converter's sampler
xbias vdd 0 pdh pdhb fast fastb ibmain ibauxn ibauxp ibcm bias
xcap vdd 0 bp bn xp xn outp outn vcmi vcmo p1 p1b p1p p1pb p2 p2b x8 x8b cap_array
xota vdd 0 xn xp outp outn vcmo ibmain ibauxn ibauxp ibcm p1 p1b p2 p2b pdh ota
xadc outp outn smp 0 sampler

* summing-node fixtures, 1 TOhm to vcmi
rsp xp resetp 1e12
vsp resetp vcmi {fixp}
rsn xn resetn 1e12
vsn resetn vcmi {fixn}

* bottom-plate fixtures, 2 TOhm each, so 1 TOhm once S3 shorts bp to bn
rbp bp icm 2e12
rbn bn icm 2e12

* CMFB fixtures, 1 TOhm and the refresh capacitors' level from each output
rfp outp fp 1e12
vfp fp xota.vcmfb {vfix}
rfn outn fn 1e12
vfn fn xota.vcmfb {vfix}

* noise input reference and unit capacitor at the corner, both off the circuit
vref ref 0 dc 0 ac 1
rref ref 0 1k
vunit unit 0 dc 0 ac 1
xunit unit 0 cap_cmim w=14.1u l=14.1u

* absolute temperature of the corner
btemp kelvin 0 v = temper + 273.15

.nodeset v(xcap.lat8)={vdd} v(xcap.lat8b)=0

* No rshunt here: 1 TOhm to ground on every node would fight the 1 TOhm fixtures.
* gmin=1e-18 keeps the added junction conductances well below the fixtures' 1e-12 S.
* abstol=1e-15 solves the nodes behind 1 TOhm to 1 mV, and itl1=500 lets the direct .op finish.
* With the default 1 pA and 100 iterations, a servoed .op can fail outright.
.options method=gear gmin=1e-18 abstol=1e-15 itl1=500

.control
set num_threads=1

* refresh level
op
let vbref = v(xota.vbref)
let level = 1.2 - vbref
alterparam vfix = $&level
set refresh = $&level
reset
echo "# vbref = $&vbref V, fixture source vcmo - vbref = $&level V"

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
  echo "# servo: xp-vcmi = $&errp V, xn-vcmi = $&errn V, out cm-vcmo = $&errcm V, next sources $fixp V, $fixn V, $fixcm V"
  alterparam fixp = $fixp
  alterparam fixn = $fixn
  alterparam vfix = $fixcm
  reset
  op
end
echo "# servo: summing-node sources $fixp V, $fixn V, CMFB sources $fixcm V"

* operating-point check
let errp = v(xp) - 1.6
let errn = v(xn) - 1.6
let errcm = (v(outp) + v(outn))/2 - 1.2
let tk = v(kelvin)
set kelvin = $&tk
echo "# op check: xp-vcmi = $&errp V, xn-vcmi = $&errn V, out cm-vcmo = $&errcm V, T = $&tk K"
set okop = 0
if abs(errp) lt 5e-3 and abs(errn) lt 5e-3 and abs(errcm) lt 10e-3
  set okop = 1
else
  echo "# op check failed, input_noise_uv is left out"
end

* unit capacitor at 1 MHz
ac lin 1 1meg 1meg
let cunit = abs(imag(i(vunit)))/(2*pi*1e6)
set cu = $&cunit
echo "# unit capacitor $cu F, Cs = 8 units, Cf = 1 unit, Cp = 0.9 pF (estimate: pair 0.4 pF, switches and wiring 0.5 pF)"

* p2 amplifier noise at the output, KLU left off because it breaks .noise
noise v(outp,outn) vref dec 20 1k 1g 1
let cs = 8*$cu
let cf = $cu
let cp = 0.9e-12
let amp = onoise_total/(cs/cf)
let ktc = sqrt(2*1.380649e-23*$kelvin*(cs + cf + cp))/cs
let total = sqrt(amp^2 + ktc^2)
let onoise_uv = onoise_total*1e6
let amp_uv = amp*1e6
let ktc_uv = ktc*1e6
let total_uv = total*1e6
echo "# estimate: .noise in p2 (1 kHz to 1 GHz) plus sampled kT/C of p1, not a periodic noise analysis"
echo "# output noise $&onoise_uv uV rms differential, divided by Cs/Cf: $&amp_uv uV"
echo "# sampled kT/C 2kT(Cs+Cf+Cp)/Cs^2 at $kelvin K: $&ktc_uv uV"

* channel thermal noise of the switches that are on in p2, integrated at the output
let sw = onoise_total_n.xota.xcmfb.xms5.nsg13_hv_nmos_idid*1e6
echo "# switch xota.xcmfb.xms5: $&sw uV"
let sw = onoise_total_n.xota.xcmfb.xms6.nsg13_hv_nmos_idid*1e6
echo "# switch xota.xcmfb.xms6: $&sw uV"
let sw = onoise_total_n.xota.xcmfb.xms7.nsg13_hv_nmos_idid*1e6
echo "# switch xota.xcmfb.xms7: $&sw uV"
let sw = onoise_total_n.xota.xcmfb.xms8.nsg13_hv_pmos_idid*1e6
echo "# switch xota.xcmfb.xms8: $&sw uV"
let sw = onoise_total_n.xota.xcmfb.xms9.nsg13_hv_nmos_idid*1e6
echo "# switch xota.xcmfb.xms9: $&sw uV"
let sw = onoise_total_n.xota.xcmfb.xms10.nsg13_hv_pmos_idid*1e6
echo "# switch xota.xcmfb.xms10: $&sw uV"
let sw = onoise_total_n.xcap.xms3n.nsg13_hv_nmos_idid*1e6
echo "# switch xcap.xms3n: $&sw uV"
let sw = onoise_total_n.xcap.xms3p.nsg13_hv_pmos_idid*1e6
echo "# switch xcap.xms3p: $&sw uV"
let sw = onoise_total_n.xcap.xmtvp.nsg13_hv_nmos_idid*1e6
echo "# switch xcap.xmtvp: $&sw uV"
let sw = onoise_total_n.xcap.xmtvn.nsg13_hv_nmos_idid*1e6
echo "# switch xcap.xmtvn: $&sw uV"
let sw = onoise_total_n.xcap.xmbvp.nsg13_hv_nmos_idid*1e6
echo "# switch xcap.xmbvp: $&sw uV"
let sw = onoise_total_n.xcap.xmbvn.nsg13_hv_nmos_idid*1e6
echo "# switch xcap.xmbvn: $&sw uV"
let sw = onoise_total_n.xadc.xswp.nsg13_hv_nmos_idid*1e6
echo "# switch xadc.xswp: $&sw uV"
let sw = onoise_total_n.xadc.xswn.nsg13_hv_nmos_idid*1e6
echo "# switch xadc.xswn: $&sw uV"

* cross-check the integrated output noise against the spectrum
setplot previous
let check = sqrt(integ(onoise_spectrum^2))
let check_uv = check[length(check)-1]*1e6
echo "# spectrum integrated by hand: $&check_uv uV rms"
setplot next

if $okop = 1
  echo "input_noise_uv = $&total_uv"
else
  echo "# unchecked input_noise_uv = $&total_uv"
end
.endc
.end
