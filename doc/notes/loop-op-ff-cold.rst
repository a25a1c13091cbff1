Loop benches lose their .op at ff_cold with the merged ota
===========================================================

With the merged extracted amplifier (build/extracted/ota_merged.spice), the operating point
failed at ff_cold (ff, 3.6 V, -40 C) while tt, ss_hot and ss_cold passed. In ota_margin.sp the
cases with outp held at 0.7 V (fast and slow) ended with "Dynamic gmin stepping failed ...
source stepping failed ... Transient op failed, timestep too small", so ota_loop could not
judge two cases. The noise bench failed the same way in its p1 .op. With Magic's unmerged
extraction the same cases had converged.

Cause
-----
The NaN source was not isolated. The following was observed in ngspice 45 at ff_cold:

* Plain Newton never converges in these decks. Its first iterations give NaN (reported at
  vcmi), and it fails even when the previous .op has just converged and nothing was
  altered. Raising itl1 to 1000 does not help.
* Every .op is therefore found by dynamic gmin stepping, which ngspice starts from zero node
  voltages and cleared device states. A previous solution does not seed the next .op.
  Sequences built on that idea (a .op of an easier state, a swing ramped in 0.1 V steps,
  clock sources altered without reset) were tried. They converged in some cases and failed
  in others, much as a changed pivot order does.
* In the noise p1 case, gmin stepping stops at a fold near 1.55e-5 S, true gmin stepping
  fails, source stepping stalls at 1.15 % of the supplies, and the transient .op that
  ngspice tries last ends with "timestep too small".
* Whether a case reaches the fold depends on the pivot order. With pivrel raised from 1e-3 to
  1e-2 for the whole deck, both 0.7 V margin cases converge, but three loop cases and both
  1.7 V margin cases fail instead. gminsteps=50 with srcsteps=50, and the KLU solver, did not
  help.

The merged netlist only changes the matrix that is factored, which explains why it tips a
marginal convergence. Every .ac and .noise repeats the .op from scratch in the same way, so a
setting that finds a case's .op also has to stay in place for its sweeps.

Fix
---
The circuit, the fixtures, the checks and the tolerances of the analyses are unchanged. Only
SPARSE's pivot thresholds are set, as follows:

=========== ===================================================================================
Bench       Setting
=========== ===================================================================================
ota_loop    Every case tries (pivrel, pivtol) = (1e-3, 1e-13), ngspice's defaults, then
            (1e-2, 1e-13), then (1e-3, 1e-18). The first setting that converges stays in place
            for the case's .ac runs. The script judges the last attempt only and prints the
            failed ones. A case whose every attempt fails is still reported as not judged.
noise       pivrel=1e-2 for the whole deck. The runner fails on any ngspice error line, so a
            retry inside the deck is not possible. This setting converges every .op at the
            four corners.
=========== ===================================================================================

tools/ota_loop.py also ignores a nonzero ngspice exit status when every error in the log comes
from a replaced attempt. Note that ngspice 45 exited cleanly in those runs anyway.

Results
-------
In both configurations (signoff/caesura.toml and signoff/ota.toml, scratch copies), every
ota_loop case found its .op and passed its checks at tt, ss_hot, ss_cold and ff_cold. At
ff_cold the two 0.7 V margin cases needed the second setting. No other case needed a retry.
The figures are the same in both configurations because ota_loop merges the fingers itself.

======== ============ ============= ============= =============== ===============
Corner   dc_gain_db   pm_deg        cm_pm_deg     boost_pm_deg    sat_margin_v
======== ============ ============= ============= =============== ===============
tt       144.6..146.6 86.2..90.1    86.0..89.6    59.6..75.1      0.166..0.183
ss_hot   118.7..131.5 85.4..91.6    86.2..91.7    62.7..75.9      0.131..0.149
ss_cold  143.8..148.3 85.5..90.2    86.0..90.0    59.2..74.6      0.188..0.204
ff_cold  144.6..146.3 86.0..89.3    85.9..89.1    56.4..74.5      0.187..0.205
======== ============ ============= ============= =============== ===============

One ota_loop run takes 58 to 144 s of ngspice CPU time, with the most at ss_cold and ff_cold.

Every .op of the noise bench converges at the four corners. The noise bench still prints no
figure, because tools/noise_estimate.py rejects the summing-node capacitance. It reads
2.29 to 2.34 pF against Cs + Cf of 2.44 to 2.97 pF. In this testbench the Cs bottom plates
(bp, bn) have no AC path in the p1 state. S3 is off, the input switches are not part of the
testbench, and only the 1 TH fixture and the 120 fF wire load hold each plate, so Cs appears
in series with that load. Before this change the step never ran as intended, because the deck
read v(vdd) from the noise plot and left vp1pb low. The measurement still has to be settled
by whoever owns the noise estimate.
