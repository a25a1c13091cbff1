function: channel output against Cs/Cf times the input

.include benches/fixtures.spice
.include spice/channel.spice

.param t=500n fast=1 pre=0 tpre={pre*5u} vicm=1.0
.param l0=0.1125 l1=0.1125 l2=0.1125 l3=0.1125 l4=0.1125 l5=-0.075 l6=0.00625 l7=0.1125 l8=0.45 l9=-0.3
.param l10=0.025 l11=-0.45 l12=-0.1125 l13=0.075 l14=-0.00625 l15=-0.1125 l16=-0.45 l17=0.3 l18=-0.025 l19=0.45

* Every run powers up from zero charge: the supplies, references and inputs ramp in 200 ns
* and the transient starts without an operating point (uic), because the operating point of
* the switched-capacitor nodes is not defined.

* supplies and references
.include benches/powerup.spice

* shunt input, one level per conversion, changed in mid-p2
vvsig vsig 0 pwl(0 {l0} {tpre+1*t+t/4-0.5n} {l0} {tpre+1*t+t/4+0.5n} {l1} {tpre+2*t+t/4-0.5n} {l1} {tpre+2*t+t/4+0.5n} {l2}
+ {tpre+3*t+t/4-0.5n} {l2} {tpre+3*t+t/4+0.5n} {l3} {tpre+4*t+t/4-0.5n} {l3} {tpre+4*t+t/4+0.5n} {l4} {tpre+5*t+t/4-0.5n} {l4} {tpre+5*t+t/4+0.5n} {l5}
+ {tpre+6*t+t/4-0.5n} {l5} {tpre+6*t+t/4+0.5n} {l6} {tpre+7*t+t/4-0.5n} {l6} {tpre+7*t+t/4+0.5n} {l7} {tpre+8*t+t/4-0.5n} {l7} {tpre+8*t+t/4+0.5n} {l8}
+ {tpre+9*t+t/4-0.5n} {l8} {tpre+9*t+t/4+0.5n} {l9} {tpre+10*t+t/4-0.5n} {l9} {tpre+10*t+t/4+0.5n} {l10} {tpre+11*t+t/4-0.5n} {l10} {tpre+11*t+t/4+0.5n} {l11}
+ {tpre+12*t+t/4-0.5n} {l11} {tpre+12*t+t/4+0.5n} {l12} {tpre+13*t+t/4-0.5n} {l12} {tpre+13*t+t/4+0.5n} {l13} {tpre+14*t+t/4-0.5n} {l13} {tpre+14*t+t/4+0.5n} {l14}
+ {tpre+15*t+t/4-0.5n} {l14} {tpre+15*t+t/4+0.5n} {l15} {tpre+16*t+t/4-0.5n} {l15} {tpre+16*t+t/4+0.5n} {l16} {tpre+17*t+t/4-0.5n} {l16} {tpre+17*t+t/4+0.5n} {l17}
+ {tpre+18*t+t/4-0.5n} {l17} {tpre+18*t+t/4+0.5n} {l18} {tpre+19*t+t/4-0.5n} {l18} {tpre+19*t+t/4+0.5n} {l19})
vvcm vcm 0 pwl(0 0 200n {vicm})
xshunt inp inn vsig vcm shunt

* clock and controls
* The range toggles on the rising clock edge, the worst case for the converter's sample.
* Each run powers up with the fast bias. In the slow runs the bias falls to its slow setting
* at 2.5 us and five more 2 MS/s periods run, so that the CMFB reaches its slow-speed level in
* small steps before the first 200 kS/s period.
vclkpre clk_pre 0 pulse(0 {pre*vddd} 249.5n 1n 1n 249n 500n 10)
vclk clk_d clk_pre pulse(0 {vddd} {tpre+t/2-0.5n} 1n 1n {t/2-1n} {t})
vrange range_d 0 pwl(0 0 200n {vddd}
+ {tpre+8*t+t/2-0.5n} {vddd} {tpre+8*t+t/2+0.5n} 0
+ {tpre+12*t+t/2-0.5n} 0 {tpre+12*t+t/2+0.5n} {vddd}
+ {tpre+16*t+t/2-0.5n} {vddd} {tpre+16*t+t/2+0.5n} 0)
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

* run 2 MS/s: 6 warm-up conversions, then x8 and x2 blocks of four
tran 1n 10.4u 0 10n uic
rusage time
wrdata function_fast.dat v(clk) v(vsig) v(range_x8) v(smp) v(outp) v(outn)

* run 200 kS/s: 10 conditioning periods at 2 MS/s, 1 warm-up conversion, then x8 at two levels
* The 200 kS/s conversions agree within microvolts from the first one after conditioning.
alterparam t=5u
alterparam fast=0
alterparam pre=1
alterparam l2=-0.075
reset
tran 1n 22.65u 0 20n uic
rusage time
wrdata function_slow.dat v(clk) v(vsig) v(range_x8) v(smp) v(outp) v(outn)
.endc
.end
