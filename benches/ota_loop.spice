ota_loop: amplifier loops of the ota cell in the p2 and p1 states

* Template of tools/ota_loop.py, which fills in the cells and the analyses. ota_probe is
* the ota cell with the CMFB and boost gates on nets of their own.
$cells
.include $root/benches/fixtures.spice

.param x8=1 fast=1 ph2=1 swing=0 vcmi=1.6 vcmo=1.2 vicm=1.0

* supplies and references
vdd vdd 0 {vdd}
vrefi refi 0 {vcmi}
xrefi vcmi refi reference
vrefo refo 0 {vcmo}
xrefo vcmo refo reference
vicm icm 0 {vicm}

* static clock levels, p2 state when ph2=1, p1 state when ph2=0
vp1 p1 0 {(1-ph2)*vdd}
vp1b p1b 0 {ph2*vdd}
vp1p p1p 0 {(1-ph2)*vdd}
vp1pb p1pb 0 {ph2*vdd}
vp2 p2 0 {ph2*vdd}
vp2b p2b 0 {(1-ph2)*vdd}
vsmp smp 0 {ph2*vdd}

* range, speed, power-down
vx8 x8 0 {x8*vdd}
vx8b x8b 0 {(1-x8)*vdd}
vfast fast 0 {fast*vdd}
vfastb fastb 0 {(1-fast)*vdd}
vpdh pdh 0 0
vpdhb pdhb 0 {vdd}

* bias, capacitor array, amplifier and the converter's sampler
xbias vdd 0 pdh pdhb fast fastb ibmain ibauxn ibauxp ibcm bias
xcap vdd 0 bp bn xp xn outp outn vcmi vcmo p1 p1b p1p p1pb p2 p2b x8 x8b cap_array
xota vdd 0 ainp ainn outp outn vcmo ibmain ibauxn ibauxp ibcm p1 p1b p2 p2b pdh
+ vcmfb vcmfb_gate gnp gnp_gate gnn gnn_gate gpp gpp_gate gpn gpn_gate vbref ota_probe
xadc outp outn smp 0 sampler

* loop probes, a series source and a current injection on the amplifier side of each break
vdp ainp xn dc 0 ac 0
idp 0 ainp dc 0 ac 0
vdn ainn xp dc 0 ac 0
idn 0 ainn dc 0 ac 0
vcp vcmfb_gate vcmfb dc 0 ac 0
icp 0 vcmfb_gate dc 0 ac 0
vgnp gnp_gate gnp dc 0 ac 0
ignp 0 gnp_gate dc 0 ac 0
vgnn gnn_gate gnn dc 0 ac 0
ignn 0 gnn_gate dc 0 ac 0
vgpp gpp_gate gpp dc 0 ac 0
igpp 0 gpp_gate dc 0 ac 0
vgpn gpn_gate gpn dc 0 ac 0
igpn 0 gpn_gate dc 0 ac 0

* Fixtures of the floating nodes. A 1 TH inductor is a short at DC and 6 TOhm at 1 Hz,
* so each node is held without loading any loop in the band, and junction leakage
* cannot move it.
lsump xp vcmi 1e12
lsumn xn vcmi 1e12
lbotp bp icm 1e12
lbotn bn icm 1e12

* The CMFB node is held at the output common mode less the refresh level vcmo - vbref,
* which is where the sense and refresh capacitors leave it in steady state.
bhold hold 0 v = (v(outp) + v(outn))/2 - v(vcmo) + v(vbref)
lhold hold vcmfb 1e12

* The range latch is opaque in p2, so .op may settle it in either state. Another
* inductor puts it in the state that x8 asks for, as the p1 before would have.
vrange range 0 {x8*vdd}
lrange xcap.lat8 range 1e12

.include $root/benches/bias_nodeset.spice

* start Newton from outputs near their targets, without which .op fails at ff_cold
.nodeset v(outp)={vcmo+swing} v(outn)={vcmo-swing}
$outputs

$control
.end
