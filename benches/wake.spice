wake: output error 16 conversions after power-down ends, 2 MS/s

.include benches/fixtures.spice
.include spice/channel.spice

* Both runs power up from zero charge, without an operating point (uic). With cold=1 pd is
* asserted through the power-up and released at 1.625 us; with cold=0 the channel simply runs.
.param t=500n cold=0 release=1.625u lin=0.1125

* supplies and references
.include benches/powerup.spice

* shunt input at 0.9 FS of x8
vvsig vsig 0 {lin}
vvcm vcm 0 pwl(0 0 200n 1.0)
xshunt inp inn vsig vcm shunt

* clock runs throughout, pd falls in mid-p2
vclk clk_d 0 pulse(0 {vddd} {t/2-0.5n} 1n 1n {t/2-1n} {t})
vrange range_d 0 pwl(0 0 200n {vddd})
vpd pd_d 0 pwl(0 0 200n {cold*vddd} {release-0.5n} {cold*vddd} {release+0.5n} 0)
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
save v(clk) v(vsig) v(range_x8) v(smp) v(outp) v(outn) v(pd)

* run a channel that is already running, the reference
tran 1n 4.4u 0 10n uic
rusage time
wrdata wake_running.dat v(clk) v(vsig) v(range_x8) v(smp) v(outp) v(outn)

* run power-up in power-down from zero charge, then release pd
alterparam cold=1
reset
tran 1n 11.9u 0 10n uic
rusage time
wrdata wake.dat v(clk) v(vsig) v(range_x8) v(smp) v(outp) v(outn) v(pd)
.endc
.end
