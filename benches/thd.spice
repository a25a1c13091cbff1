thd: x2, 1.8 Vpp differential output near fs/2

.include benches/fixtures.spice
.include spice/channel.spice

* 29 cycles in 64 conversions at 2 MS/s
.param t=500n fin={29/(64*t)} vicm=1.0

* Every run powers up from zero charge: the supplies, references and inputs ramp in 200 ns
* and the transient starts without an operating point (uic), because the operating point of
* the switched-capacitor nodes is not defined.

* supplies and references
.include benches/powerup.spice

* shunt input, 0.9 Vpp differential
vvsig vsig 0 sin(0 0.45 {fin})
vvcm vcm 0 pwl(0 0 200n {vicm})
xshunt inp inn vsig vcm shunt

* clock and controls
vclk clk_d 0 pulse(0 {vddd} {t/2-0.5n} 1n 1n {t/2-1n} {t})
vrange range_d 0 0
vpd pd_d 0 0
vspeed speed_d 0 pwl(0 0 200n {vddd})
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

* run 8 warm-up and 64 recorded conversions
tran 1n 36.4u 0 10n uic
rusage time
wrdata thd.dat v(clk) v(vsig) v(range_x8) v(smp) v(outp) v(outn)
.endc
.end
