wake: output error 16 conversions after power-down ends, 2 MS/s, through the control logic

.include benches/fixtures.spice
.include spice/channel.spice
.include spice/caesura.spice

* The channel powers up from zero charge, without an operating point (uic), with pd asserted
* by the logic's reset. en is raised once the supplies are up and pd falls at the third
* falling clk edge after it, at the start of a p2. The record runs on to the two conversions
* after the judged ones, which are the running reference. Icarus runs only once in an ngspice
* process, so the reference cannot be a run of its own.
.param t=500n lin=0.1125

* supplies and references
.include benches/powerup.spice

* shunt input at 0.9 FS of x8
vvsig vsig 0 {lin}
vvcm vcm 0 pwl(0 0 200n 1.0)
xshunt inp inn vsig vcm shunt

* clock runs throughout
vclk clk_d 0 pulse(0 {vddd} {t/2-0.5n} 1n 1n {t/2-1n} {t})

* requests to the control logic
* The fast bias is asked for at reset and reaches speed_fast in power-down, before en is
* raised, so the channel wakes with the fast bias.
vrst rst_d 0 pwl(0 0 300n 0 301n {vddd})
vfast fast_d 0 pwl(0 0 200n {vddd})
vrange range_d 0 pwl(0 0 200n {vddd})
ven en_d 0 pwl(0 0 600n 0 601n {vddd})
xdclk clk clk_d driver
xdrst rst_n rst_d driver
xdfast fast_req fast_d driver
xdrange range_req range_d driver
xden en en_d driver

* channel with its logic, and the converter's sampler
xdut inp inn outp outn vcmi vcmo clk rst_n en range_req fast_req smp valid range_tag vdd vddd 0 caesura
xadc outp outn smp 0 sampler

.options method=gear reltol=1e-4 vntol=1e-5 abstol=1e-11 itl4=200
.control
set wr_singlescale
set wr_vecnames
save v(clk) v(vsig) v(smp) v(outp) v(outn) v(valid) v(xdut.pd) v(xdut.speed_fast) v(xdut.xchannel.xcap.r8)

* Keep the analog time-step control of the other benches. With an XSPICE device in the
* circuit ngspice lowers trtol from 7 to 1, which nearly doubled the run time.
set xtrtol=7

* run power-up in power-down from zero charge, the wake and 22 conversions
tran 1n 13.3u 0 10n uic
rusage time
wrdata wake.dat v(clk) v(vsig) v(smp) v(outp) v(outn) v(valid) v(xdut.pd) v(xdut.speed_fast) v(xdut.xchannel.xcap.r8)
.endc
.end
