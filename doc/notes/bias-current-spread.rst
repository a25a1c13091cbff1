Bias current spread over corners
================================

The constant-gm bias gives 11.05 uA at typical, 11.92 uA at ss_hot and 8.12 uA at ss_cold,
about 19% either side of 10 uA.

Cause
-----
The rppd corner (plus or minus 10%) and the core's rise with temperature add.

Fix
---
Not done yet. A Vgs over R current added to the output should bring the spread near 10%.
The amplifier was designed with margin for the low end, so no row depends on it now.
