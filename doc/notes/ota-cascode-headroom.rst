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

PMOS cascodes at fast and hot
-----------------------------

At the ff, 3.0 V, 125 C crossing the PMOS cascodes MP3 and MP4 kept only 0.079 V at a 1.7 V
output (200 kS/s). The PMOS boost holds yp and yn at ys, a replica of the tail less
vcmi - vcmo, so the cascode's source-drain voltage is about the pair's source-gate voltage
less 0.5 V, and that falls with the PMOS threshold when hot. The pair kept 0.24 V or more at
every corner.

MPC, which sets vcp one cascode below ys, now runs at a quarter of MP3's density (12 um, was
3 um), so yp sits 50 to 90 mV above ys and the pair gives up that much of its margin. A
first try at a fifth of the density lifted yp by about 100 mV at ss_hot and left the pair
0.125 V there. ``signoff sim benches/crossings.toml ota_loop`` at the four corners and the
three crossings of the supply and temperature (run G) gives these worst margins:

=========== =============== ========= ================
Corner      PMOS cascode    Pair      Worst device
=========== =============== ========= ================
tt          0.369           0.204     0.166 (NMOS cascode)
ss_hot      0.233           0.138     0.131 (NMOS cascode)
ss_cold     0.413           0.218     0.188 (NMOS cascode)
ff_cold     0.449           0.251     0.187 (NMOS cascode)
ff_hot_lv   0.136           0.152     0.130 (NMOS cascode)
ff_hot_hv   0.280           0.168     0.130 (NMOS cascode)
ss_cold_hv  0.562           0.234     0.188 (NMOS cascode)
=========== =============== ========= ================

The DC gain stays at 116.8 dB or more and the phase margins at 85.3 deg (differential) and
56.5 deg (boost) or more over the same runs.
