model_caps: capacitor ratio of cap_array with its parasitics, p2 state

* Template of tools/model_bench.py, which fills in the cells. The summing nodes are held at
* vcmi by the current probes vsump and vsumn, as the amplifier holds them in p2. Driving the
* bottom plates then gives Cs, and driving the outputs gives Cf, each with every capacitance
* that couples the same two nodes. Both bottom plates move together, so S3 carries nothing.
$cells

.param x8=1 vcmi=1.6 vcmo=1.2 vicm=1.0 plates=1

* supply and p2 state
vdd vdd 0 {vdd}
vp1 p1 0 0
vp1b p1b 0 {vdd}
vp1p p1p 0 0
vp1pb p1pb 0 {vdd}
vp2 p2 0 {vdd}
vp2b p2b 0 0
vx8 x8 0 {x8*vdd}
vx8b x8b 0 {(1-x8)*vdd}
vrefi vcmi 0 {vcmi}
vrefo vcmo 0 {vcmo}

* drives and current probes
vbp bp 0 dc {vicm} ac {plates}
vbn bn 0 dc {vicm} ac {plates}
voutp outp 0 dc {vcmo} ac {1-plates}
voutn outn 0 dc {vcmo} ac {1-plates}
vsump xp 0 {vcmi}
vsumn xn 0 {vcmi}

xcap vdd 0 bp bn xp xn outp outn vcmi vcmo p1 p1b p1p p1pb p2 p2b x8 x8b cap_array

* The range latch is opaque in p2, so .op may settle it in either state. An inductor puts
* it in the state that x8 asks for, as the p1 before would have.
vrange range 0 {x8*vdd}
lrange xcap.lat8 range 1e12

.control
set num_threads=1
foreach range 1 0
  foreach drive 1 0
    alterparam x8 = $range
    alterparam plates = $drive
    reset
    ac lin 1 1meg 1meg
    let cp = abs(imag(i(vsump)))/(2*pi*1e6)
    let cn = abs(imag(i(vsumn)))/(2*pi*1e6)
    echo "@cap x8=$range plates=$drive $&cp $&cn"
    destroy all
  end
end
rusage time
.endc
.end
