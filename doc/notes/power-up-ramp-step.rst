Transients stop in the power-up ramp
====================================

About one channel transient in ten stopped with "timestep too small, trouble with node vcmi"
between 45 and 112 ns, while the supplies ramped from zero (function at ss_cold with the input
common mode at 1.5 V, wake at tt and ss_cold, some offset samples).

Cause
-----
The supply ramps were single 200 ns segments, so the solver grew its step to 2 to 3 ns across
them. A step of that size during power-up, where the level shifters, the clock generator and
the bias switch on one after another, left Newton without a solution at some instant. Which run
stopped changed with any edit of a level or a breakpoint elsewhere in the deck.

Fix
---
Every channel transient takes its supplies and references from one include,
``benches/powerup.spice``. It adds a source whose only job is to place a breakpoint every
1 ns until the supplies are up, which holds the step as 1 ns segments of the ramp would and
leaves the rest of the run alone. The tolerances are unchanged. Note that ngspice places no
breakpoints for a pulse of zero width, so the source's edges and width are each 1 ns. With it,
wake at tt and ss_cold and function at ss_cold (both input common modes) completed.

The same message came back when the offset bench, merged into one record for both speeds,
took the 200 kS/s runs' 20 ns maximum step through its 2 MS/s part as well: the second
conversion stopped while the CMFB was still starting. The merged record keeps the 10 ns
maximum step throughout.
