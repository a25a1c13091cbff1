offset: input-referred offset of one mismatch sample, zero input

.include benches/fixtures.spice
.include spice/channel.spice

.param t=500n fast=1 pre=0 tpre={pre*8u} ktoggle=8

* Every run powers up from zero charge: the supplies, references and inputs ramp in 200 ns
* and the transient starts without an operating point (uic), because the operating point of
* the switched-capacitor nodes is not defined.

* supplies
vdd vdd 0 pwl(0 0 200n {vdd})
vddd vddd 0 pwl(0 0 200n {vddd})

* references
vcmi_level vcmi_level 0 pwl(0 0 200n 1.6)
vcmo_level vcmo_level 0 pwl(0 0 200n 1.2)
xrefi vcmi vcmi_level reference
xrefo vcmo vcmo_level reference

* shunt input at zero
vvsig vsig 0 0
vvcm vcm 0 pwl(0 0 200n 1.0)
xshunt inp inn vsig vcm shunt

* clock and controls: x8 up to conversion ktoggle, then x2
* Each run powers up with the fast bias. In the slow runs the bias falls to its slow setting
* at 2.5 us while sixteen 2 MS/s periods still run, so that the CMFB reaches its slow-speed
* level in small steps before the first 200 kS/s period.
vclkpre clk_pre 0 pulse(0 {pre*vddd} 249.5n 1n 1n 249n 500n 16)
vclk clk_d clk_pre pulse(0 {vddd} {tpre+t/2-0.5n} 1n 1n {t/2-1n} {t})
vrange range_d 0 pwl(0 0 200n {vddd} {tpre+ktoggle*t+t/2-0.5n} {vddd} {tpre+ktoggle*t+t/2+0.5n} 0)
vpd pd_d 0 0
vspeed speed_d 0 pwl(0 0 200n {vddd} 2.5u {vddd} 2.501u {fast*vddd})
xdclk clk clk_d driver
xdrange range_x8 range_d driver
xdpd pd pd_d driver
xdspeed speed_fast speed_d driver

* channel and the converter's sampler
xdut inp inn outp outn vcmi vcmo clk pd range_x8 speed_fast smp vdd vddd 0 channel
xadc outp outn smp 0 sampler

.options method=gear reltol=1e-4 vntol=1e-5 abstol=1e-11 itl4=200
.control
set wr_singlescale
set wr_vecnames
save v(clk) v(vsig) v(range_x8) v(smp) v(outp) v(outn)

* run 2 MS/s
tran 1n 5.3u 0 10n uic
rusage time
wrdata offset_fast.dat v(clk) v(vsig) v(range_x8) v(smp) v(outp) v(outn)

* run 200 kS/s
alterparam t=5u
alterparam fast=0
alterparam pre=1
alterparam ktoggle=6
reset
tran 1n 50.65u 0 20n uic
rusage time
wrdata offset_slow.dat v(clk) v(vsig) v(range_x8) v(smp) v(outp) v(outn)
.endc
.end
