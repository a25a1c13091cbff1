Slow-speed runs fail at their first p1
======================================

Every 200 kS/s transient stopped at the first rising edge of p1 with "timestep too small,
trouble with node vcmi", while the 2 MS/s runs of the same decks completed.

Cause
-----
The slow runs started with vcmfb at its 2 MS/s level (0.787 V) while the slow bias needs
about 0.60 V. In the first 2.5 us of p2 the outputs rose to 2.09 V, the summing nodes followed
them through Cf down to 0.71 V and the shorted bottom plates to 0.15 V. When S2 then tied the
summing nodes to vcmi, the 0.9 V step through the switches, next to the kit MIM model's 55 mOhm
series resistors, stopped Newton. Replacing the MIM model by its core capacitor alone removed
the failure in a test, which points at those resistors.

Fix
---
The slow runs power up with the fast bias, switch to the slow bias at 2.5 us, and run sixteen
2 MS/s periods before the first 200 kS/s period. The CMFB then reaches its slow level in small
steps. The measurement scripts drop those sixteen conversions and four slow ones. Eight periods
were tried first and still left one run failing at its second slow p1 at ff_cold.
Note that the same excursion can happen in silicon after a change of speed, which is one
reason why cs_ctrl must hold valid low for 16 periods after it.
