Differential loop read as positive feedback in x2
=================================================

With the new fixtures the x2 differential loop showed a loop gain of +90 degrees at 1 Hz,
so the negative-feedback check refused its phase margin.

Cause
-----
The loop gain was read on one side only, from v(xn) and v(ainp). The loop holds the
differential input to about 1/T of the injected voltage, near 1e-7 at 1 Hz, while the
common-mode loop holds the common mode only to about 1/100 of whatever reaches it. A
common-mode residue far below a microvolt was therefore larger than the differential
signal on one side.

Fix
---
Differential loops (the amplifier inputs and both boost loops) are read from the
difference of the two sides, v(xn) - v(xp) over v(ainp) - v(ainn), and the current
injection likewise. The CMFB loop has one probe and is read as before.
