Noise estimate doubles at ss_hot
================================

The noise bench gave 202 uV at ss_hot against 84 uV at typical, with the p2 amplifier
share at 184 uV input-referred.

Cause
-----
In p2 the summing nodes have no DC path, so the shot noise of the junction leakage of the
S2 PMOS devices (about 1 pA at 125 C) is integrated on Cf. Its output spectrum falls as
1/f, and integrated from 1 Hz it gave 1.42 mV at the output. The real summing nodes are
reset in every p1, and over one p2 the same current noise is far below a microvolt.

Fix
---
tools/noise_estimate.py reads the integrated noise of every source, checks that they add
up to the total and that none is negative, and leaves out the shot noise of junction and
gate leakage (the PSP sources ibd, ibs, igd, igs, igb and the poly resistor's parasitic
junctions). It prints what it left out. Note that ngspice lists a sum for each device
that the kit's OSDI models report 1e10 times too large, so only the sources are used.
