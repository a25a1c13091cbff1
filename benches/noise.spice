noise: input-referred noise estimate, x8, 2 MS/s

.include benches/fixtures.spice

.param ph2=1 vcmi=1.6 vcmo=1.2 vicm=1.0 rdrive=1e18

* supplies and references
vdd vdd 0 {vdd}
vrefi refi 0 {vcmi}
xrefi vcmi refi reference
vrefo refo 0 {vcmo}
xrefo vcmo refo reference
vicm icm 0 {vicm}

* static clock levels, p2 state when ph2=1, p1 state when ph2=0
vp1 p1 0 {(1-ph2)*vdd}
vp1b p1b 0 {ph2*vdd}
vp1p p1p 0 {(1-ph2)*vdd}
vp1pb p1pb 0 {ph2*vdd}
vp2 p2 0 {ph2*vdd}
vp2b p2b 0 {(1-ph2)*vdd}
vsmp smp 0 {ph2*vdd}

* x8, fast bias, powered up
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

* Fixtures of the floating nodes, as in ota_loop. A 1 TH inductor holds its node at DC,
* is 6 TOhm at 1 Hz and makes no noise, so neither leakage nor the fixture shows in the band.
lsump xp vcmi 1e12
lsumn xn vcmi 1e12
lbotp bp icm 1e12
lbotn bn icm 1e12

* input drive of the bottom plates, open except at the sampling instant
* At 1e18 ohm its noise current is 1.3e-19 A/rtHz, far below the junctions' own.
rdrivep bp icm {rdrive}
rdriven bn icm {rdrive}
bhold hold 0 v = (v(outp) + v(outn))/2 - v(vcmo) + v(xota.vbref)
lhold hold xota.vcmfb 1e12
vrange range 0 {vdd}
lrange xcap.lat8 range 1e12

.include benches/bias_nodeset.spice

* start Newton from outputs near vcmo, as in ota_loop
.nodeset v(outp)={vcmo} v(outn)={vcmo}

* Raise the pivot threshold from 1e-3 to 1e-2, without which the p1 .op of the merged ota
* fails at ff_cold. Every .ac and .noise repeats the .op, so it holds for the whole deck.
.option pivrel=1e-2

* differential test current into the summing nodes, off until the sampling instant
isump 0 xp dc 0 ac 0
isumn 0 xn dc 0 ac 0

* noise input reference and unit capacitor at the corner, both off the circuit
vref ref 0 dc 0 ac 1
rref ref 0 1k
vunit unit 0 dc 0 ac 1
xunit unit 0 cap_cmim w=14.1u l=14.1u

* absolute temperature of the corner
btemp kelvin 0 v = temper + 273.15

.control
set num_threads=1

* operating point check, p2
op
let errp = v(xp) - v(vcmi)
let errn = v(xn) - v(vcmi)
let errcm = (v(outp) + v(outn))/2 - v(vcmo)
let errdiff = v(outp) - v(outn)
let latch = v(xcap.r8)
let tk = v(kelvin)
echo "# op check p2: xp-vcmi $&errp V, xn-vcmi $&errn V, out cm-vcmo $&errcm V, outp-outn $&errdiff V, r8 $&latch V"
echo "@op p2 $&errp $&errn $&errcm $&errdiff $&latch"
echo "@kelvin $&tk"

* keep the supply in a variable, since the analyses below leave v(vdd) in another plot
let vsup = v(vdd)
set supply = $&vsup

* unit capacitor at 1 MHz
ac lin 1 1meg 1meg
let cunit = abs(imag(i(vunit)))/(2*pi*1e6)
echo "@unit $&cunit"

* amplifier noise in p2, as the converter samples it
noise v(outp,outn) vref dec 20 1 1g 1
print all > noise_p2.txt

* write the density of the p2 output noise, which is in noise1 as this is the first .noise
wrdata noise_p2_density.txt noise1.onoise_spectrum

* p1 state
alterparam ph2 = 0
reset
op
let errp = v(xp) - v(vcmi)
let errn = v(xn) - v(vcmi)
let errcm = (v(outp) + v(outn))/2 - v(vcmo)
let errdiff = v(outp) - v(outn)
let latch = v(xcap.r8)
echo "# op check p1: xp-vcmi $&errp V, xn-vcmi $&errn V, out cm-vcmo $&errcm V, outp-outn $&errdiff V, r8 $&latch V"
echo "@op p1 $&errp $&errn $&errcm $&errdiff $&latch"

* noise of the p1 state, of which tools/noise_estimate.py keeps the amplifier's share
noise v(outp,outn) vref dec 20 1 1g 1
print all > noise_p1.txt

* summing-node capacitance at the sampling instant
* S2 has opened on p1p while S5 and the input switches still conduct, so the charge that is
* sampled sees Cs, Cf with its Miller share through S5, and every parasitic of the node. The
* drive resistors stand for the input switches, which this testbench leaves out.
alter vp1p dc = 0
alter vp1pb dc = $supply
alter rdrivep = 1
alter rdriven = 1
op
alter @isump[acmag] = 1
alter @isumn[acmag] = 1
alter @isumn[acphase] = 180
ac lin 1 1meg 1meg
let csum = 2/(2*pi*1e6*abs(v(xp) - v(xn)))
echo "@csum $&csum"
rusage time
.endc
.end
