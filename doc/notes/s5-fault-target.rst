The S5 fault voids ota_loop instead of failing it
=================================================

The planted fault that drives S5 with p2 was first aimed at the DC gain row of ota_loop. The
fault check failed in CI although the gain had collapsed to -23 to -40 dB at every corner.

Cause
-----
With S5 closed in p2 and open in p1, some operating points of the faulty circuit do not
converge with any of the three pivot settings that ota_loop tries (slow x8 in p1 at ss_cold,
the 0.7 V margin case at ff_cold). ota_loop then exits with an error, as it must when a
simulation fails, and the sign-off command counts a run that gives no value as a crash, not a
catch.

Fix
---
The fault is aimed at the typical function row, whose two runs complete with the fault and give
44.95% FS against 0.5% FS. This costs about the same CPU time as the four ota_loop runs.
