Bias current spread over corners
================================

The constant-gm bias gives 11.05 uA at typical, 11.92 uA at ss_hot and 8.12 uA at ss_cold,
about 19% either side of 10 uA.

Cause
-----
The rppd corner (plus or minus 10%) and the core's rise with temperature add.

Fix
---
Not done. ``benches/bias_start.spice`` now prints the worst deviation of any output from its
nominal current, 11.5% at tt, 20.3% at ss_hot, 18.8% at ss_cold and 14.2% at ff_cold. At
-40 C the slow and fast corners alone give 8.12 and 11.30 uA, a ratio of 1.39 from the poly
corner, and ss_hot over ss_cold is 1.47, so no temperature compensation alone fits plus or
minus 15%. Every row of the channel is run at every corner with this bias, which shows its
effect, and the project's row on the spread stays open.
