settle: settling at 2 MS/s against a tenfold amplify phase

.include benches/fixtures.spice
.include spice/channel.spice

* p2len is the amplify phase of the judged conversion
.param t=500n p2len=250n rx8=1 lstep=0.11875

* Every run powers up from zero charge: the supplies, references and inputs ramp in 200 ns
* and the transient starts without an operating point (uic), because the operating point of
* the switched-capacitor nodes is not defined.

* supplies and references
.include benches/powerup.spice

* shunt input: seven conversions at -0.95 FS, then the step to +0.95 FS
vvsig vsig 0 pwl(0 {-lstep} {7*t+t/4-0.5n} {-lstep} {7*t+t/4+0.5n} {lstep})
vvcm vcm 0 pwl(0 0 200n 1.0)
xshunt inp inn vsig vcm shunt

* clock: eight conversions, the last with an amplify phase of p2len
vclk clk_d 0 pwl(0 0
+ {0.5*t-0.5n} 0 {0.5*t+0.5n} {vddd} {1*t-0.5n} {vddd} {1*t+0.5n} 0
+ {1.5*t-0.5n} 0 {1.5*t+0.5n} {vddd} {2*t-0.5n} {vddd} {2*t+0.5n} 0
+ {2.5*t-0.5n} 0 {2.5*t+0.5n} {vddd} {3*t-0.5n} {vddd} {3*t+0.5n} 0
+ {3.5*t-0.5n} 0 {3.5*t+0.5n} {vddd} {4*t-0.5n} {vddd} {4*t+0.5n} 0
+ {4.5*t-0.5n} 0 {4.5*t+0.5n} {vddd} {5*t-0.5n} {vddd} {5*t+0.5n} 0
+ {5.5*t-0.5n} 0 {5.5*t+0.5n} {vddd} {6*t-0.5n} {vddd} {6*t+0.5n} 0
+ {6.5*t-0.5n} 0 {6.5*t+0.5n} {vddd} {7*t-0.5n} {vddd} {7*t+0.5n} 0
+ {7.5*t-0.5n} 0 {7.5*t+0.5n} {vddd} {8*t-0.5n} {vddd} {8*t+0.5n} 0
+ {8*t+p2len-0.5n} 0 {8*t+p2len+0.5n} {vddd})
vrange range_d 0 pwl(0 0 200n {rx8*vddd})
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

* run x8, normal then tenfold amplify phase
tran 1n 4.3u 0 10n uic
rusage time
wrdata settle_x8.dat v(clk) v(vsig) v(range_x8) v(smp) v(outp) v(outn)
alterparam p2len=2.5u
reset
tran 1n 6.55u 0 10n uic
wrdata settle_x8_long.dat v(clk) v(vsig) v(range_x8) v(smp) v(outp) v(outn)

* run x2, normal then tenfold amplify phase
alterparam rx8=0
alterparam lstep=0.475
alterparam p2len=250n
reset
tran 1n 4.3u 0 10n uic
wrdata settle_x2.dat v(clk) v(vsig) v(range_x8) v(smp) v(outp) v(outn)
alterparam p2len=2.5u
reset
tran 1n 6.55u 0 10n uic
rusage time
wrdata settle_x2_long.dat v(clk) v(vsig) v(range_x8) v(smp) v(outp) v(outn)
.endc
.end
