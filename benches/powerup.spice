* Channel power-up: supplies and references from zero

* supplies
* The 1.2 V rail comes through 10 ohm with 50 pF of decoupling, as the references do. Fed
* straight from an ideal source, its current at rest is the level shifters' leakage, which
* the solver had to converge to abstol at every clock edge, and thd at ff_cold stopped there.
vdd vdd 0 pwl(0 0 200n {vdd})
vddd vddd_level 0 pwl(0 0 200n {vddd})
xsupplyd vddd vddd_level reference

* references
vcmi_level vcmi_level 0 pwl(0 0 200n 1.6)
vcmo_level vcmo_level 0 pwl(0 0 200n 1.2)
xrefi vcmi vcmi_level reference
xrefo vcmo vcmo_level reference

* ramp breakpoints
* The solver grew its step to 2 to 3 ns across the ramp and then stopped with "timestep too
* small" in about one run in ten. This source only places a breakpoint every 1 ns until the
* supplies are up, which holds the step there as 1 ns segments of the ramp would. Its edges
* must have a nonzero width, because ngspice sets no breakpoints for a pulse of zero width.
vrampstep rampstep 0 pulse(0 1 0 1n 1n 1n 3n 67)
rrampstep rampstep 0 1k
