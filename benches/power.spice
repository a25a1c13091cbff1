power: supply power of both rails at 2 MS/s and 200 kS/s

.include benches/fixtures.spice
.include spice/channel.spice

.param t=500n fast=1 pre=0 tpre={pre*5u}

* Every run powers up from zero charge: the supplies, references and inputs ramp in 200 ns
* and the transient starts without an operating point (uic), because the operating point of
* the switched-capacitor nodes is not defined.

* supplies and references
.include benches/powerup.spice

* shunt input at half scale of x8
vvsig vsig 0 0.0625
vvcm vcm 0 pwl(0 0 200n 1.0)
xshunt inp inn vsig vcm shunt

* clock and controls
* Each run powers up with the fast bias. In the slow runs the bias falls to its slow setting
* at 2.5 us while ten 2 MS/s periods still run, so that the CMFB reaches its slow-speed level
* in small steps before the first 200 kS/s period.
vclkpre clk_pre 0 pulse(0 {pre*vddd} 249.5n 1n 1n 249n 500n 10)
vclk clk_d clk_pre pulse(0 {vddd} {tpre+t/2-0.5n} 1n 1n {t/2-1n} {t})
vrange range_d 0 pwl(0 0 200n {vddd})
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
save i(vdd) i(vddd) v(vdd) v(vddd)

* run 2 MS/s: 6 warm-up periods, 4 measured
tran 1n 5.3u 0 10n uic
rusage time
meas tran idd_fast avg i(vdd) from=3.25u to=5.25u
meas tran iddd_fast avg i(vddd) from=3.25u to=5.25u
meas tran vdd_fast avg v(vdd) from=3.25u to=5.25u
meas tran vddd_fast avg v(vddd) from=3.25u to=5.25u
let fast_mw = -1e3 * (idd_fast * vdd_fast + iddd_fast * vddd_fast)
set fast_mw = "$&fast_mw"

* run 200 kS/s: 10 conditioning periods and 1 warm-up period, 2 measured
alterparam t=5u
alterparam fast=0
alterparam pre=1
reset
tran 1n 22.6u 0 20n uic
rusage time
meas tran idd_slow avg i(vdd) from=12.5u to=22.5u
meas tran iddd_slow avg i(vddd) from=12.5u to=22.5u
meas tran vdd_slow avg v(vdd) from=12.5u to=22.5u
meas tran vddd_slow avg v(vddd) from=12.5u to=22.5u
let slow_mw = -1e3 * (idd_slow * vdd_slow + iddd_slow * vddd_slow)

echo "fast_mw = $fast_mw"
echo "slow_mw = $&slow_mw"
.endc
.end
