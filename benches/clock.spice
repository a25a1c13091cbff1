clock: clock phases, advance and non-overlap

.include benches/fixtures.spice

.param t=500n

* supplies and references
.include benches/powerup.spice

* 2 MHz clock and pd from the 1.2 V domain
vclk clk_d 0 pulse(0 {vddd} {0.5*t} 1n 1n {0.5*t-1n} {t})
vpd pd_d 0 0
xdclk clk clk_d driver
xdpd pd pd_d driver

* level shifters and phase generator as in the channel
xlsclk vddd vdd 0 clk ck ckb lvlshift
xlspd vddd vdd 0 pd pdh pdhb lvlshift
xclkgen vdd 0 ck pdhb p1 p1b p1p p1pb p2 p2b smp p2pb clkgen

* loads: input switches, capacitor array and the converter's sampler
vin in 0 1.0
xswp vdd 0 in bp p1 p1b boot_switch
xswn vdd 0 in bn p1 p1b boot_switch
vx8 x8 0 {vdd}
vx8b x8b 0 0
xcap vdd 0 bp bn xp xn outp outn vcmi vcmo p1 p1b p1p p1pb p2 p2b x8 x8b cap_array
rop outp vcmo 1k
ron outn vcmo 1k
xadc outp outn smp 0 sampler

* CMFB switch gates of the amplifier, copied with their sizes
xcms1 rtp p1 vbref 0 sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1
xcms2 rtn p1 vbref 0 sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1
xcms3 rbp p1 vcmo 0 sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1
xcms4 rbn p1 vcmo 0 sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1
xcms5 rtp p2 vcmfb 0 sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1
xcms6 rtn p2 vcmfb 0 sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1
xcms7 rbp p2 outp 0 sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1
xcms8 rbp p2b outp vdd sg13_hv_pmos w=0.6u l=0.4u ng=1 m=1
xcms9 rbn p2 outn 0 sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1
xcms10 rbn p2b outn vdd sg13_hv_pmos w=0.6u l=0.4u ng=1 m=1
vbref vbref 0 0.4
vcmfb vcmfb 0 0.8
crtp rtp 0 100f
crtn rtn 0 100f
crbp rbp 0 100f
crbn rbn 0 100f

.options method=gear reltol=1e-4 vntol=1e-5 abstol=1e-11 itl4=200
.control
save p1 p1p p2 smp
tran 0.05n 1.65u 0 0.1n uic

* edges of the third period, at half the supply
let half = vecmax(v(p1))/2
meas tran p2fall when v(p2)=half fall=1 td=1.1u
meas tran p2pfall when v(smp)=half fall=1 td=1.1u
meas tran p1rise when v(p1)=half rise=1 td=1.1u
meas tran p1fall when v(p1)=half fall=1 td=1.1u
meas tran p1pfall when v(p1p)=half fall=1 td=1.1u
meas tran p2rise when v(p2)=half rise=1 td=1.1u

* leads of p1p and p2p, then the non-overlap after each falling edge
let lead = (p1fall - p1pfall)*1e9
echo "lead_ns = $&lead"
let lead = (p2fall - p2pfall)*1e9
echo "lead_ns = $&lead"
let gap = (p2rise - p1fall)*1e9
echo "overlap_ns = $&gap"
let gap = (p1rise - p2fall)*1e9
echo "overlap_ns = $&gap"
.endc
.end
