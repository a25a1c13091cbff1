boot_stress: terminal voltages of the bootstrapped input switch

.include benches/fixtures.spice

* vicm is the input common mode, vdiff the shunt voltage (x2 full scale is 0.5 V)
.param t=500n vicm=1.5 vdiff=0.5

* supplies and references
.include benches/powerup.spice

* shunt input, inp at vicm + vdiff/2 and inn at vicm - vdiff/2
vvsig vsig 0 pwl(0 0 200n {vdiff})
vvcm vcm 0 pwl(0 0 200n {vicm-vdiff/2})
xshunt inp inn vsig vcm shunt

* 2 MHz clock and pd from the 1.2 V domain
vclk clk_d 0 pulse(0 {vddd} {0.5*t} 1n 1n {0.5*t-1n} {t})
vpd pd_d 0 0
xdclk clk clk_d driver
xdpd pd pd_d driver

* clock path as in the channel
xlsclk vddd vdd 0 clk ck ckb lvlshift
xlspd vddd vdd 0 pd pdh pdhb lvlshift
xclkgen vdd 0 ck pdhb p1 p1b p1p p1pb p2 p2b smp p2pb clkgen

* switches under test and the capacitor array they drive, x2
xswp vdd 0 inp bp p1 p1b boot_switch
xswn vdd 0 inn bn p1 p1b boot_switch
vx8 x8 0 0
vx8b x8b 0 {vdd}
xcap vdd 0 bp bn xp xn outp outn vcmi vcmo p1 p1b p1p p1pb p2 p2b x8 x8b cap_array
rop outp vcmo 1k
ron outn vcmo 1k

.options method=gear reltol=1e-4 vntol=1e-5 abstol=1e-11 itl4=200
.control
save xswp.gate xswp.bot xswp.top xswp.ctl xswp.casc xswp.pre xswp.lim xswp.offb inp bp
+ xswn.gate xswn.bot xswn.top xswn.ctl xswn.casc xswn.pre xswn.lim xswn.offb inn bn p1 p1b vdd
tran 0.05n 2.2u 0 0.2n uic

* keep the last two periods, after the boot capacitor has charged
let keep = time ge 1.2u
let zero = 0*v(vdd)
let worst = -100

let ck = v(p1)
let ckb = v(p1b)
let supply = v(vdd)

* Gate oxide and drain-source pairs are held to the kit's 3.3 V, or to the corner's supply
* where that is higher (3.6 V at ff_cold), junctions and n-wells to 12 V. Gate to bulk counts
* only while no channel shields the oxide, that is with both gate-source and gate-drain under
* 0.5 V.
let jlim = 12
let vinversion = 0.5

* Take the larger or smaller of two vectors by selection, not as (a + b +- abs(a - b))/2,
* whose rounding can leave a pair that sits exactly at its limit a few 1e-15 V over it
define big(a, b) (a ge b)*a + (a lt b)*b
define small(a, b) (a le b)*a + (a gt b)*b
define oxide(d, g, s) vecmax(keep*big(abs(g - s), abs(g - d)))
define channel(d, s) vecmax(keep*abs(d - s))
define nbulk(d, g, s) vecmax(keep*((g - s) lt vinversion)*((g - d) lt vinversion)*abs(g))
define njunction(d, s) vecmax(keep*big(d, s))
define pbulk(d, g, s, w) vecmax(keep*((g - s) gt -vinversion)*((g - d) gt -vinversion)*abs(w - g))
define pjunction(d, s, w) vecmax(keep*(w - small(d, s)))
let glim = big(vecmax(supply), 3.3)

* check both switches, each at its own input
foreach side p n
  * device terminals: drain, gate, source, bulk
  * NMOS bulks are on vss, the n-wells of Mtop and Mlift on top, that of Mctlup on vdd.
  * Mpull is switched at its source by ck, with its gate on lim.
  let gate = v(xsw{$side}.gate)
  let bot = v(xsw{$side}.bot)
  let top = v(xsw{$side}.top)
  let ctl = v(xsw{$side}.ctl)
  let casc = v(xsw{$side}.casc)
  let pre = v(xsw{$side}.pre)
  let lim = v(xsw{$side}.lim)
  let offb = v(xsw{$side}.offb)
  let vin = v(in{$side})
  let vout = v(b{$side})

  * NMOS, bulk on vss
  let ox_msw = oxide(vin, gate, vout)
  let gb_msw = nbulk(vin, gate, vout)
  let ds_msw = channel(vin, vout)
  let jn_msw = njunction(vin, vout)
  echo "# $side msw: oxide $&ox_msw V, gate-bulk without channel $&gb_msw V, drain-source $&ds_msw V, junction $&jn_msw V"
  let worst = big(worst, big(big(ox_msw, gb_msw), ds_msw) - glim)
  let worst = big(worst, jn_msw - jlim)
  let ox_mbot = oxide(vin, gate, bot)
  let gb_mbot = nbulk(vin, gate, bot)
  let ds_mbot = channel(vin, bot)
  let jn_mbot = njunction(vin, bot)
  echo "# $side mbot: oxide $&ox_mbot V, gate-bulk without channel $&gb_mbot V, drain-source $&ds_mbot V, junction $&jn_mbot V"
  let worst = big(worst, big(big(ox_mbot, gb_mbot), ds_mbot) - glim)
  let worst = big(worst, jn_mbot - jlim)
  let ox_mbotck = oxide(vin, ck, bot)
  let gb_mbotck = nbulk(vin, ck, bot)
  let ds_mbotck = channel(vin, bot)
  let jn_mbotck = njunction(vin, bot)
  echo "# $side mbotck: oxide $&ox_mbotck V, gate-bulk without channel $&gb_mbotck V, drain-source $&ds_mbotck V, junction $&jn_mbotck V"
  let worst = big(worst, big(big(ox_mbotck, gb_mbotck), ds_mbotck) - glim)
  let worst = big(worst, jn_mbotck - jlim)
  let ox_mprebot = oxide(bot, offb, zero)
  let gb_mprebot = nbulk(bot, offb, zero)
  let ds_mprebot = channel(bot, zero)
  let jn_mprebot = njunction(bot, zero)
  echo "# $side mprebot: oxide $&ox_mprebot V, gate-bulk without channel $&gb_mprebot V, drain-source $&ds_mprebot V, junction $&jn_mprebot V"
  let worst = big(worst, big(big(ox_mprebot, gb_mprebot), ds_mprebot) - glim)
  let worst = big(worst, jn_mprebot - jlim)
  let ox_mctlck = oxide(ctl, ck, bot)
  let gb_mctlck = nbulk(ctl, ck, bot)
  let ds_mctlck = channel(ctl, bot)
  let jn_mctlck = njunction(ctl, bot)
  echo "# $side mctlck: oxide $&ox_mctlck V, gate-bulk without channel $&gb_mctlck V, drain-source $&ds_mctlck V, junction $&jn_mctlck V"
  let worst = big(worst, big(big(ox_mctlck, gb_mctlck), ds_mctlck) - glim)
  let worst = big(worst, jn_mctlck - jlim)
  let ox_mctlgate = oxide(ctl, gate, bot)
  let gb_mctlgate = nbulk(ctl, gate, bot)
  let ds_mctlgate = channel(ctl, bot)
  let jn_mctlgate = njunction(ctl, bot)
  echo "# $side mctlgate: oxide $&ox_mctlgate V, gate-bulk without channel $&gb_mctlgate V, drain-source $&ds_mctlgate V, junction $&jn_mctlgate V"
  let worst = big(worst, big(big(ox_mctlgate, gb_mctlgate), ds_mctlgate) - glim)
  let worst = big(worst, jn_mctlgate - jlim)
  let ox_mcasc = oxide(gate, lim, casc)
  let gb_mcasc = nbulk(gate, lim, casc)
  let ds_mcasc = channel(gate, casc)
  let jn_mcasc = njunction(gate, casc)
  echo "# $side mcasc: oxide $&ox_mcasc V, gate-bulk without channel $&gb_mcasc V, drain-source $&ds_mcasc V, junction $&jn_mcasc V"
  let worst = big(worst, big(big(ox_mcasc, gb_mcasc), ds_mcasc) - glim)
  let worst = big(worst, jn_mcasc - jlim)
  let ox_mpull = oxide(casc, lim, ck)
  let gb_mpull = nbulk(casc, lim, ck)
  let ds_mpull = channel(casc, ck)
  let jn_mpull = njunction(casc, ck)
  echo "# $side mpull: oxide $&ox_mpull V, gate-bulk without channel $&gb_mpull V, drain-source $&ds_mpull V, junction $&jn_mpull V"
  let worst = big(worst, big(big(ox_mpull, gb_mpull), ds_mpull) - glim)
  let worst = big(worst, jn_mpull - jlim)

  let ox_mdio = oxide(supply, supply, pre)
  let gb_mdio = nbulk(supply, supply, pre)
  let ds_mdio = channel(supply, pre)
  let jn_mdio = njunction(supply, pre)
  echo "# $side mdio: oxide $&ox_mdio V, gate-bulk without channel $&gb_mdio V, drain-source $&ds_mdio V, junction $&jn_mdio V"
  let worst = big(worst, big(big(ox_mdio, gb_mdio), ds_mdio) - glim)
  let worst = big(worst, jn_mdio - jlim)
  let ox_mdiolim = oxide(supply, supply, lim)
  let gb_mdiolim = nbulk(supply, supply, lim)
  let ds_mdiolim = channel(supply, lim)
  let jn_mdiolim = njunction(supply, lim)
  echo "# $side mdiolim: oxide $&ox_mdiolim V, gate-bulk without channel $&gb_mdiolim V, drain-source $&ds_mdiolim V, junction $&jn_mdiolim V"
  let worst = big(worst, big(big(ox_mdiolim, gb_mdiolim), ds_mdiolim) - glim)
  let worst = big(worst, jn_mdiolim - jlim)
  let ox_mlimb = oxide(ckb, lim, offb)
  let gb_mlimb = nbulk(ckb, lim, offb)
  let ds_mlimb = channel(ckb, offb)
  let jn_mlimb = njunction(ckb, offb)
  echo "# $side mlimb: oxide $&ox_mlimb V, gate-bulk without channel $&gb_mlimb V, drain-source $&ds_mlimb V, junction $&jn_mlimb V"
  let worst = big(worst, big(big(ox_mlimb, gb_mlimb), ds_mlimb) - glim)
  let worst = big(worst, jn_mlimb - jlim)

  * PMOS, n-well on top or vdd
  let ox_mtop = oxide(pre, gate, top)
  let gb_mtop = pbulk(pre, gate, top, top)
  let ds_mtop = channel(pre, top)
  let jn_mtop = big(pjunction(pre, top, top), vecmax(keep*top))
  echo "# $side mtop: oxide $&ox_mtop V, gate-well without channel $&gb_mtop V, drain-source $&ds_mtop V, junction or n-well $&jn_mtop V"
  let worst = big(worst, big(big(ox_mtop, gb_mtop), ds_mtop) - glim)
  let worst = big(worst, jn_mtop - jlim)
  let ox_mlift = oxide(gate, ctl, top)
  let gb_mlift = pbulk(gate, ctl, top, top)
  let ds_mlift = channel(gate, top)
  let jn_mlift = big(pjunction(gate, top, top), vecmax(keep*top))
  echo "# $side mlift: oxide $&ox_mlift V, gate-well without channel $&gb_mlift V, drain-source $&ds_mlift V, junction or n-well $&jn_mlift V"
  let worst = big(worst, big(big(ox_mlift, gb_mlift), ds_mlift) - glim)
  let worst = big(worst, jn_mlift - jlim)
  let ox_mctlup = oxide(ctl, ck, lim)
  let gb_mctlup = pbulk(ctl, ck, lim, supply)
  let ds_mctlup = channel(ctl, lim)
  let jn_mctlup = big(pjunction(ctl, lim, supply), vecmax(keep*supply))
  echo "# $side mctlup: oxide $&ox_mctlup V, gate-well without channel $&gb_mctlup V, drain-source $&ds_mctlup V, junction or n-well $&jn_mctlup V"
  let worst = big(worst, big(big(ox_mctlup, gb_mctlup), ds_mctlup) - glim)
  let worst = big(worst, jn_mctlup - jlim)

end

echo "overstress_v = $&worst"
.endc
.end
