Clock generator delay resistors stop the channel transient
==========================================================

With the clock generator's delay elements built from rppd resistors, three of the eight
function runs stopped with "timestep too small", at the power-up ramp or at a p1 edge, always
reported on node vcmi. Which runs failed moved with any change of tolerance or time step.

Cause
-----
The rppd model carries internal nodes with about 1e-12 S to ground (its thermal network) and
reports its terminal voltage above its vmax while the delay nodes swing from rail to rail.
Two failing runs completed when only these four resistors were replaced by ideal ones, and
the kit MIM capacitors' 55 mOhm series resistors make the same circuit stiffer still.

Fix
---
The four delay resistors are MOS devices held on (a 2 um PMOS with its gate at vss for the
rising edge, a 0.35 um NMOS with its gate at vdd for the falling edge). In the block
simulation the non-overlap is 2.1 ns at ff_cold and 4.7 ns at ss_hot, and the advanced
copies lead by 0.86 to 2.4 ns. At ff_cold that is below the 1 ns that the plan asked for,
so it is listed as open. The block simulation at typical did not converge its operating point
and was not repeated, while the channel benches at typical run this clock generator. The bias
generator keeps its rppd, whose terminals stay near ground.

The MOS delays were later replaced by rppd again, because their spread over corners left the
lead outside 1 to 3 ns (see the note on the advanced phases). The stops that this note
describes were then traced to large steps in the power-up ramp, which the shared power-up
include now prevents (see the note on transients in the power-up ramp).
