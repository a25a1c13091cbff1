Transient stops at a clock edge at ff_cold
==========================================

thd at ff_cold with the input common mode at 1.5 V stopped at 21.7495 us with "timestep too
small" and "trouble with node vddd#branch", while the same bench at 0.5 V completed. That
instant is the start of the clock source's 44th rising edge, long after the 200 ns supply
ramp.

Cause
-----
At the stop the channel is at rest. Every clock and level-shifter node sits at a rail, and
the 1.2 V rail carries 15 fA, which is the leakage of the four level shifters' input
inverters, the only load on that rail. The benches drove the rail from an ideal source, so
this current is an unknown of the solver, checked against abstol (10 pA), about 700 times
its size. At every rising edge it jumps to about 10 uA within the first step, while the clock
shifter's input inverter switches.

At the 43 earlier rising edges the first step after the clock's breakpoint was 74 to 100 ps,
and Newton converged. At this edge the step before the breakpoint had been cut to 426 ps to
land on it. ngspice starts out of a breakpoint with a tenth of the shorter of the last step
and the gap to the next breakpoint, so the first step was about 43 ps. Newton failed at that
step and at every cut after it, down to 1.25e-20 s. ngspice names only the unknown that
failed at the last cut, and it reports nothing for each iteration, so the unknown that
failed at the first attempt was not observed. At a step that short, the round-off in the
charge currents alone can exceed 10 pA on that branch.

Two copies of the failing deck, each run to 21.8 us, passed this edge: one with the rail fed
through 10 ohm with 50 pF of decoupling, and one with 5 to 20 fF of wire load on every
level-shifter node instead. One edge therefore proves little, and the fix below was judged
on the whole runs.

Fix
---
The power-up include feeds the 1.2 V rail through the same fixture as the references (10 ohm
and 50 pF), since a real rail reaches the channel through its supply network and decoupling.
The source's current is then set by a resistor, and the capacitor takes the edges. The
tolerances and the circuit are unchanged. An edge dips the rail by about 0.1 mV (about 5 fC
drawn from 50 pF). The power bench still reads the rail's power as i(vddd) times v(vddd).

Runs
----
Each command is ``signoff sim signoff/caesura.toml`` followed by the bench and options shown.
Commit e4a877b is the tree before the fix and 21f6dd2 the fix. The clock row gives the range
over the four corners.

=========================================== ======= ====================================================
Bench and options                           Commit  Result
=========================================== ======= ====================================================
``thd --corner ff_cold --at vicm=1.5``      e4a877b stops at 21.7495 us on vddd#branch
``thd --corner tt --at vicm=1.5``           e4a877b -79.62 dBc
``thd --corner tt --at vicm=0.5``           e4a877b -79.91 dBc
``thd --corner ff_cold --at vicm=1.5``      21f6dd2 completes, -88.72 dBc
``thd --corner ff_cold --at vicm=0.5``      21f6dd2 completes, -87.90 dBc
``thd --corner tt --at vicm=1.5``           21f6dd2 -79.76 dBc
``thd --corner tt --at vicm=0.5``           21f6dd2 -79.94 dBc
``function --corner ff_cold --at vicm=1.5`` 21f6dd2 completes, 0.0232 % FS
``function --corner ff_cold --at vicm=0.5`` 21f6dd2 completes, 0.0225 % FS
``settle --corner ff_cold``                 21f6dd2 completes, x8 1.4e-5 % FS, x2 3.3e-6 % FS
``wake --corner ff_cold``                   21f6dd2 completes, 0.00023 % FS
``boot_stress --corner ff_cold``            21f6dd2 completes, 0 V at both input common modes
``power --corner tt``                       21f6dd2 1.568 mW at 2 MS/s, 0.204 mW at 200 kS/s
``clock --corner`` at each of the four      21f6dd2 lead 1.28 to 2.54 ns, non-overlap 2.44 to 4.09 ns
=========================================== ======= ====================================================

The offset bench, the other corners of function, settle, wake and boot_stress, and power
at the corners other than tt were not rerun after this change. The note on transient stops
at the switching edges reports about one run in ten stopping this way, and these runs do not
show that none is left.
