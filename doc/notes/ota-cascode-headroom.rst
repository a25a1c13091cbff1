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
The NMOS cascode boost now compares the current-source drains with vxref, a third of vcmo
taken from a divider of three rppd resistors, in place of its own diode. The drains sit at
0.404 to 0.408 V at every corner and both speeds. With the outputs at 0.7 V and 1.7 V the worst
margin is 0.129 V (MN3 and MN4 at ss_hot, 2 MS/s) in a block simulation of the amplifier at
the four corners. The ota_loop bench holds the margin with a row of the project's own.
