Amplifier saturation margins at 125 C and at low speed
======================================================

The NMOS cascodes keep 0.083 V (ss_hot) and 0.069 V (ff at 125 C) over their saturation
voltage at a 0.7 V output, and the NMOS current sources keep 0.053 V at typical in the slow
setting, against 0.1 V required.

Cause
-----
The level of the current-source drains (xp, xn) is set by a single diode, which gives 0.41 V
at typical, 0.46 to 0.48 V at 125 C and 0.18 V at 1 uA units.

Fix
---
Not done yet. Every corner fits a nearly constant 0.39 V, so the level should come from a
reference derived from vcmo that depends on neither current nor temperature. The row stays
open until then.
