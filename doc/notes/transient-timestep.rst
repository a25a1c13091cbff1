Transient stops at the switching edges
======================================

Long transients of the channel stopped with "timestep too small, trouble with node vcmi" at
the edges of p1, where S2 and the parked T-switches connect to vcmi. Changing the integration
method or the tolerances only moved the failure to another edge or another bench.

Cause
-----
The benches had ``rshunt=1e12``, added while the operating point was failing, which puts
1 TOhm from every node to ground. With it, Newton failed on vcmi at switching edges. Without
it, and with vcmi driven straight from an ideal source, the same runs completed.

Fix
---
``rshunt`` was removed. Once the transients started without an operating point, the channel
benches moved to Gear integration at ``reltol=1e-4`` with ``vntol=1e-5``, ``abstol=1e-11``
and ``itl4=200``, which passed the failing cases that looser settings did not. Every transient gives a maximum time step (10 ns at 2 MS/s, 20 ns
at 200 kS/s), because the print step of 1 ns otherwise caps the step and made a 200 kS/s
period cost about 30 s of CPU. The reference fixtures for vcmi and vcmo went from 100 ohm to 10 ohm
with the same 50 pF, after the 100 ohm version stopped in the power-up ramp at ff_cold and
the 10 ohm one did not. Separate causes of the same message are described in the notes on
the slow-speed start and on the clock generator's delay resistors. About one run in ten
still stops this way, and those rows are listed as open.

Once those causes were mended, the offset deck was tried at ``reltol=5e-4`` with the KLU
solver, to keep CI inside its CPU budget, and three of its 30 samples stopped this way at the
bias generator's PNP, so every channel transient stays at ``reltol=1e-4`` (see the note
*Transient tolerance and CI time*).
