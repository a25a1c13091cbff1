offset: input-referred offset of one mismatch sample, zero input

.include benches/fixtures.spice
.include spice/channel.spice

* The run powers up from zero charge at 2 MS/s and takes nine conversions, x2 from the ninth.
* The bias then falls to its slow setting while four more 2 MS/s periods run, so that the
* CMFB reaches its slow level in small steps, and from tslow the clock runs at 200 kS/s with
* one x8 conversion and one x2. The slow conversions agree within about a microvolt from the
* first one, so one of each range is enough and none is dropped as warm-up. With two periods
* on the slow bias in place of four, the slow figures of the 30 samples moved by up to 120 uV;
* with three, those of the first sample moved by 23 uV.
.param tfast=500n tslow=6.5u tslowper=5u

* supplies and references
.include benches/powerup.spice

* shunt input at zero
vvsig vsig 0 0
vvcm vcm 0 pwl(0 0 200n 1.0)
xshunt inp inn vsig vcm shunt

* clock: 13 periods at 2 MS/s, then 200 kS/s
vclkfast clk_fast 0 pulse(0 {vddd} {tfast/2-0.5n} 1n 1n {tfast/2-1n} {tfast} 13)
vclk clk_d clk_fast pulse(0 {vddd} {tslow+tslowper/2-0.5n} 1n 1n {tslowper/2-1n} {tslowper})

* range and speed: each change on a rising clock edge or in p1
vrange range_d 0 pwl(0 0 200n {vddd}
+ {8*tfast+tfast/2-0.5n} {vddd} {8*tfast+tfast/2+0.5n} 0
+ {12*tfast+tfast/2-0.5n} 0 {12*tfast+tfast/2+0.5n} {vddd}
+ {tslow+tslowper+tslowper/2-0.5n} {vddd} {tslow+tslowper+tslowper/2+0.5n} 0)
vspeed speed_d 0 pwl(0 0 200n {vddd} 4.8u {vddd} 4.801u 0)
vpd pd_d 0 0
xdclk clk clk_d driver
xdrange range_x8 range_d driver
xdpd pd pd_d driver
xdspeed speed_fast speed_d driver

* channel and the converter's sampler
xdut inp inn outp outn vcmi vcmo clk pd range_x8 speed_fast smp vdd vddd 0 channel
xadc outp outn smp 0 sampler

* reltol 2e-4: the 30 samples' offsets moved by at most 0.21 uV from reltol 1e-4 and every
* sample completed; at 5e-4 three samples stopped at the bias PNP
.options method=gear reltol=2e-4 vntol=1e-5 abstol=1e-11 itl4=200
.control
set wr_singlescale
set wr_vecnames
save v(clk) v(vsig) v(range_x8) v(speed_fast) v(smp) v(outp) v(outn)

* run both speeds in one record
* The maximum step stays at the 2 MS/s runs' 10 ns throughout. With 20 ns the start-up of the
* CMFB in the second conversion stopped with "timestep too small".
tran 1n 19.15u 0 10n uic
rusage time
wrdata offset.dat v(clk) v(vsig) v(range_x8) v(speed_fast) v(smp) v(outp) v(outn)
.endc
.end
