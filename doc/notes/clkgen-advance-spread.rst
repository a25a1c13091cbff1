Advanced phases lead too little at ff_cold
==========================================

The falling edges of p1p and p2p led those of p1 and p2 by 0.83 to 0.91 ns at ff_cold, against
1 to 3 ns, and the non-overlap was 1.93 ns there, against 2 to 5 ns. ``benches/clock.spice``
measures both at half the supply in the third clock period, with the clock generator driven
through its level shifter and loaded by the input switches, the capacitor array, the
converter's sampler and copies of the amplifier's CMFB switches.

Cause
-----

Both delays came from MOS devices held on (a 2 um PMOS and a 0.35 um NMOS) charging 150 fF.
Their resistance follows mobility and overdrive, so each delay spread by 2.2 to 2.9 times
between ff_cold and ss_hot, and the advance's spread alone was close to the 3 to 1 window.

Fix
---

The four delay resistors are rppd again: 20 um (about 10 kOhm) for the rising edge of the
delay node, which sets the advance, and 28 um (about 14 kOhm) for its falling edge, which sets
the non-overlap. Poly spreads by about 1.26 times over the four corners, so the advance now
spreads by 1.9 times and the non-overlap by 1.65 times.

======== ========== ===========
Corner   Lead (ns)  Non-overlap (ns)
======== ========== ===========
tt       1.68, 1.79 3.08, 3.10
ss_hot   2.34, 2.50 3.99, 4.02
ss_cold  1.97, 2.09 3.60, 3.62
ff_cold  1.28, 1.36 2.43, 2.45
======== ========== ===========

The first figure of each pair is after p2 falls (p2p lead, p1 rising), the second after p1
falls. The note on the clock generator's delay resistors describes the transient stops that
made the first version drop rppd. The channel transients listed in the closing report ran
with these resistors without a stop.
