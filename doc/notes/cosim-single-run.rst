Second transient of a deck runs without the control logic
=========================================================

The first function deck through ``caesura`` kept its two transients, 2 MS/s and then
200 kS/s after ``reset``. The second one completed, but its log held "This VVP simulation has
already run and can not be reused" and "mismatched XSPICE/co-simulator input counts: 5/0",
and pd, range_x8 and speed_fast did not follow the requests.

Cause
-----
ngspice's d_cosim runs Icarus through its ``libvvp`` library, whose simulation engine can
start only once in a process. ``reset`` builds a new d_cosim instance, but the engine refuses
to start again, so the instance has no ports and drives its outputs to fixed levels. A
different vvp image does not help, because the engine and not the image is used up.

Fix
---
Every deck that runs the channel through ``caesura`` is one transient. The function bench
runs both speeds in one record, which also drops the second power-up and the ten 2 MS/s
conditioning periods of the old slow run. The wake bench takes its running reference from
the two conversions after the judged ones in the same record, since a second run would start
from the logic's reset in power-down like the first one.
