function: channel output against Cs/Cf times the input, through the control logic

.include benches/fixtures.spice
.include spice/channel.spice
.include spice/caesura.spice

.param t=500n tslowper=5u vicm=1.0
.param twake={3*t} tslow={23.5*t}
.param l0=0.1125 l1=0.1125 l2=0.1125 l3=0.1125 l4=0.1125 l5=-0.075 l6=0.00625 l7=0.1125 l8=0.45 l9=-0.3
.param l10=0.025 l11=-0.45 l12=-0.1125 l13=0.075 l14=-0.00625 l15=-0.1125 l16=-0.45 l17=0.3 l18=-0.025 l19=0.45
.param l20=0.1125 l21=-0.075 l22=0.1125 l23=-0.075

* The run powers up from zero charge: the supplies, references and inputs ramp in 200 ns
* and the transient starts without an operating point (uic), because the operating point of
* the switched-capacitor nodes is not defined. Both speeds are one record, because Icarus
* runs only once in an ngspice process.

* supplies and references
.include benches/powerup.spice

* shunt input, one level per conversion, changed in mid-p2
* Conversion k after pd falls samples level k-1 at 2 MS/s. At 200 kS/s the two conversions
* on the fast bias sample l20 and l21, the next eight l22 and the last l23.
vvsig vsig 0 pwl(0 {l0} {twake+1*t+t/4-0.5n} {l0} {twake+1*t+t/4+0.5n} {l1} {twake+2*t+t/4-0.5n} {l1} {twake+2*t+t/4+0.5n} {l2}
+ {twake+3*t+t/4-0.5n} {l2} {twake+3*t+t/4+0.5n} {l3} {twake+4*t+t/4-0.5n} {l3} {twake+4*t+t/4+0.5n} {l4} {twake+5*t+t/4-0.5n} {l4} {twake+5*t+t/4+0.5n} {l5}
+ {twake+6*t+t/4-0.5n} {l5} {twake+6*t+t/4+0.5n} {l6} {twake+7*t+t/4-0.5n} {l6} {twake+7*t+t/4+0.5n} {l7} {twake+8*t+t/4-0.5n} {l7} {twake+8*t+t/4+0.5n} {l8}
+ {twake+9*t+t/4-0.5n} {l8} {twake+9*t+t/4+0.5n} {l9} {twake+10*t+t/4-0.5n} {l9} {twake+10*t+t/4+0.5n} {l10} {twake+11*t+t/4-0.5n} {l10} {twake+11*t+t/4+0.5n} {l11}
+ {twake+12*t+t/4-0.5n} {l11} {twake+12*t+t/4+0.5n} {l12} {twake+13*t+t/4-0.5n} {l12} {twake+13*t+t/4+0.5n} {l13} {twake+14*t+t/4-0.5n} {l13} {twake+14*t+t/4+0.5n} {l14}
+ {twake+15*t+t/4-0.5n} {l14} {twake+15*t+t/4+0.5n} {l15} {twake+16*t+t/4-0.5n} {l15} {twake+16*t+t/4+0.5n} {l16} {twake+17*t+t/4-0.5n} {l16} {twake+17*t+t/4+0.5n} {l17}
+ {twake+18*t+t/4-0.5n} {l17} {twake+18*t+t/4+0.5n} {l18} {twake+19*t+t/4-0.5n} {l18} {twake+19*t+t/4+0.5n} {l19}
+ {twake+20*t+t/4-0.5n} {l19} {twake+20*t+t/4+0.5n} {l20}
+ {tslow+tslowper*3/4-0.5n} {l20} {tslow+tslowper*3/4+0.5n} {l21} {tslow+tslowper*7/4-0.5n} {l21} {tslow+tslowper*7/4+0.5n} {l22}
+ {tslow+tslowper*39/4-0.5n} {l22} {tslow+tslowper*39/4+0.5n} {l23})
vvcm vcm 0 pwl(0 0 200n {vicm})
xshunt inp inn vsig vcm shunt

* clock: 23 periods at 2 MHz, then 200 kHz from tslow, starting with a p1 of 2.5 us
vclkfast clk_fast 0 pulse(0 {vddd} {t/2-0.5n} 1n 1n {t/2-1n} {t} 23)
vclk clk_d clk_fast pulse(0 {vddd} {tslow-0.5n} 1n 1n {tslowper/2-1n} {tslowper})

* requests to the control logic
* rst_n is released once the supplies are up, with en and fast_req already high, so pd falls
* and speed_fast rises at the third falling clk edge, at twake. Each range request is made two
* periods before the rising edge at which range_x8 should move, at a different phase each
* time. The logic moves range_x8 on the rising edge, the worst case for the converter's
* sample. The last request returns to x8 at the first 200 kHz rising edge. The slow request is made
* in the first 200 kHz p1, after the clock has dropped, and speed_fast falls at the third
* 200 kHz falling edge.
vrst rst_d 0 pwl(0 0 300n 0 301n {vddd})
ven en_d 0 pwl(0 0 200n {vddd})
vfast fast_d 0 pwl(0 0 200n {vddd} {tslow+1.25u} {vddd} {tslow+1.25u+1n} 0)
vrange range_d 0 pwl(0 0 200n {vddd}
+ {twake+6.2*t} {vddd} {twake+6.2*t+1n} 0
+ {twake+10.8*t} 0 {twake+10.8*t+1n} {vddd}
+ {twake+14.04*t} {vddd} {twake+14.04*t+1n} 0
+ {twake+18.2*t} 0 {twake+18.2*t+1n} {vddd})
xdclk clk clk_d driver
xdrst rst_n rst_d driver
xden en en_d driver
xdfast fast_req fast_d driver
xdrange range_req range_d driver

* channel with its logic, and the converter's sampler
xdut inp inn outp outn vcmi vcmo clk rst_n en range_req fast_req smp valid range_tag vdd vddd 0 caesura
xadc outp outn smp 0 sampler

.options method=gear reltol=1e-4 vntol=1e-5 abstol=1e-11 itl4=200
.control
set wr_singlescale
set wr_vecnames
save v(clk) v(vsig) v(smp) v(outp) v(outn) v(range_tag) v(xdut.pd) v(xdut.speed_fast) v(xdut.xchannel.xcap.r8)

* Keep the analog time-step control of the other benches. With an XSPICE device in the
* circuit ngspice lowers trtol from 7 to 1, which nearly doubled the run time.
set xtrtol=7

* run 2 MS/s from the wake: 6 warm-up conversions, then x8 and x2 blocks of four
* run 200 kS/s: two conversions on the fast bias, one during the change of bias, six
* warm-up conversions on the slow bias, then x8 at two levels
* In the p2 in which the bias falls, the CMFB is still at its 2 MS/s level and the output
* common mode falls far below vcmo. It comes back by about half its distance each period, and
* the seventh conversion on the slow bias is within 4, 30 and 24 uV of the level that the
* output holds after it (tt, ss_hot and ss_cold, vicm 1.5 V), against the row's 10 mV.
tran 1n 66.8u 0 10n uic
rusage time
wrdata function.dat v(clk) v(vsig) v(smp) v(outp) v(outn) v(range_tag) v(xdut.pd) v(xdut.speed_fast) v(xdut.xchannel.xcap.r8)
.endc
.end
