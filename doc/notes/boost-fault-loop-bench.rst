The boost fault stopped ota_loop instead of failing it
======================================================

The planted fault boost_fixed_bias_gain ties the gates of the NMOS cascodes MN3 and MN4 to
vcmo in place of the boost outputs gnp and gnn, in the schematic and in the layout script.
LVS and DRC of the patched amplifier pass. ota_loop, which the fault's DC gain row runs,
first gave no value at all for it.

Cause
-----
Two things in tools/ota_loop.py stopped the bench on the faulty amplifier.

* The probe cell splits gnp and gnn off the cascode gates that have a drain on the outputs.
  With the fault no gate on gnp has one, so the split raised an error and the bench exited
  with "no MOS gate on gnp with a drain on outp, outn" before any simulation. The sign-off
  command counts a run that gives no value as a crash, not a catch.
* At ff_cold every first .op attempt ended in ngspice's fallback to a transient .op, which
  left xp at 2.71 V in the p2 cases and both outputs near 3.5 V in the p1 cases. The retry
  test of the pivot attempts only asked for v(xp) > 0, so the other pivot settings were never
  tried and the cases were reported as not judged. The second setting, (1e-2, 1e-13),
  converges all of them.

The boost itself is not left floating. Its common-mode loop senses xp and xn, which no
longer depend on its outputs, so its output stage drives gnp and gnn towards a rail (0.12 V
at tt and 0.09 V at ff_cold, 2.93 V at ss_cold, in single .op runs of the faulty probe cell).

Fix
---
The design is unchanged. In tools/ota_loop.py:

* A boost output that reaches no main cascode gate is listed. Its loop gets no injection, and
  each case prints the loop check as failed with boost_pm_deg = failed, while the DC gain and
  the other loops are measured as before. A missing net, or a vcmfb without gates on xp and
  xn, still stops the bench.
* A pivot attempt counts only when its levels pass the same checks as the printed operating
  point (xp and xn within 5 mV of vcmi, output common mode within 10 mV of vcmo and the
  differential output within 10 mV of its target). A fallback to a transient .op is therefore
  retried with the next setting.

Results
-------
ota_loop on the patched copy (merged extracted amplifier, bias and cap_array as schematics),
from the fault check (signoff run --only faults, in a copy whose configuration held this fault
alone). Its run of the DC gain row prints every figure of the bench:

======== ============= ============= ============ ============= ===============================
Corner   dc_gain_db    pm_deg        cm_pm_deg    sat_margin_v  ngspice CPU
======== ============= ============= ============ ============= ===============================
tt       83.33..89.68  86.83..90.37  88.14..90.37 0.066..0.127  31 s
ss_hot   82.97..90.41  86.19..91.50  88.32..91.27 0.019..0.099  34 s
ss_cold  82.15..88.10  85.96..90.65  88.13..90.79 0.183..0.196  67 s
ff_cold  83.61..88.90  86.60..89.72  88.33..90.07 0.070..0.119  96 s, every loop case retried
======== ============= ============= ============ ============= ===============================

The lower gain of each corner is the 2 MS/s bias, the higher one the 200 kS/s bias, so the gain
misses the specification's 90 dB at every corner. The PMOS boost loop still gives 56.2 to
70.9 deg.

Without the patch, ota_loop gives the same figures as before at all four corners
(dc_gain_db 116.47 to 148.05, boost_pm_deg 56.56 to 76.24), with the same retries (the four
margin cases at ff_cold).
