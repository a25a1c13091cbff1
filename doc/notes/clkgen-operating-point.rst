Clock generator operating point at ff_cold
==========================================

The level shifter and clock generator together gave NaN at the operating point at ff_cold
with Gear integration and reltol of 1e-4.

Cause
-----
Floating stack nodes in the clock generator's gates, and the rppd resistors' thermal nodes,
which have about 1e-12 S to ground.

Fix
---
The stack nodes are tied by minimum devices that carry no current, so clkgen alone
converges in every ck and en state at every corner. The channel benches also set
``rshunt=1e12``.
