CMFB too slow with large current sources
========================================

With the NMOS current sources enlarged to 360/5 um for offset, both settle runs failed by
a wide margin (0.23% FS in x8 and 0.86% FS in x2 at ss_hot), and the outputs sat near 3.2 V
throughout the record.

Cause
-----

The whole source gate (about 12 pF for both sides) hung on vcmfb, which the CMFB drives only
through its 100 fF sense and refresh capacitors. Each refresh then moved vcmfb by only a few
percent of its error, so the common mode had not left the rail by the end of the record. The
refresh level vbref also no longer matched the density of the sources.

Fix
---

Each source is split into a fixed part (270/5 um, 9 of 12 units) whose gate vbn comes from the
diode MNB, and a CMFB part (90/5 um, 3 units) on vcmfb. vcmfb now carries a quarter of that
gate (2 x 450 um2, against 2 x 360 um2 in the first landing), and the refresh diode MRD (30/5
um, one unit) matches the CMFB part. The offset of both parts stays near 0.2 mV. The CMFB part
covers the current errors of the fixed part.

MNB is fed with four units. With one unit the vbn node (about 10 pF) charged slowly after
power-up, and the power bench at typical stopped with "timestep too small" at 0.61 us, in the
first amplify phase. With four units the same bench completed.
