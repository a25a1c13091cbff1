model_channel: the channel on the model's levels, 2 MS/s

* Template of tools/model_bench.py, which fills in the cells, the levels, the ranges and the
* record's name.
* The run powers up from zero charge without an operating point (uic), as function does.
$cells
.include $root/benches/fixtures.spice
.include $root/spice/channel.spice

.param t=500n vicm=1.0

* supplies and references
.include $root/benches/powerup.spice

* shunt input, one level per conversion, changed in mid-p2
vvsig vsig 0 pwl($levels)
vvcm vcm 0 pwl(0 0 200n {vicm})
xshunt inp inn vsig vcm shunt

* clock and controls, the range changed in mid-p2 with the level
vclk clk_d 0 pulse(0 {vddd} {t/2-0.5n} 1n 1n {t/2-1n} {t})
vrange range_d 0 pwl($ranges)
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
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(clk) v(vsig) v(range_x8) v(smp) v(outp) v(outn)
tran 1n $stop 0 10n uic
rusage time
wrdata $record.dat v(clk) v(vsig) v(range_x8) v(smp) v(outp) v(outn)
.endc
.end
