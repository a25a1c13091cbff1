Top-plate switch too slow at ss_hot
===================================

With a 2 um NMOS for S2, the summing nodes were still 1.1 mV from vcmi when p1p fell at
ss_hot, and the x2 gain was off by up to 1.6% in the block simulation.

Cause
-----
An NMOS alone passes 1.6 V poorly at 3.0 V and 125 C, so its on-resistance with the
summing-node capacitance was too slow for the p1 window.

Fix
---
S2 is a transmission gate (4 um NMOS on p1p and 4 um PMOS on p1pb). The charge injection of
the two sides still cancels by symmetry.
