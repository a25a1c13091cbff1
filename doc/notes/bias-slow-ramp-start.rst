Bias core stalls on a slow supply ramp
======================================

The bias core (MN1, MN2, MP3, MP4 with Q1, Q2, R2, R3A and R3B) balances at its nominal
current and also at zero current. In between, while the core current is low, R3A and R3B carry
nearly all of it, the two branches behave alike and the loop gain is close to one, so device
mismatch decides whether the current rises, stalls or falls back to zero.

Failing case
------------

With pd held low and vdd ramped from zero in 20 us or 200 us, the core of many mismatch
samples never reached its current. bias_start steps vdd in 1 ns and the channel benches ramp
in 200 ns, so no bench had seen it. The bench bias_ramp ramps vdd in 20 us and in 200 us, and
also lets it dip to 1 V for 10 us and ramp back in 20 us, with pd low and no nodeset. It
prints the time from the end of the last ramp until every output is within 5% of its final
value, and it prints the 20 us window instead where a final current is more than 30% away
from 10 uA.

On commit e4a877b, the old start-up with this bench
(``signoff sim signoff/caesura.toml bias_ramp --corner tt,ss_cold --samples 30``) gave:

======== ====================== ======================= =====================
Corner   20 us ramp over 2 us   200 us ramp over 2 us   dip over 2 us
======== ====================== ======================= =====================
tt       23 of 30               15 of 30                25 of 30
ss_cold  28 of 30               17 of 30                29 of 30
======== ====================== ======================= =====================

Stalled samples ended 20 us after the ramp at 0.01 to 4 uA of ibmain instead of 10 uA.

Cause
-----

The old start-up fired once. MP8 injected into ncore only while the capacitor node kick was
low, MP5 charged kick as soon as any core current flowed, and only pd discharged it again.
On a slow ramp the kick was spent at a vdd of 1.2 to 1.5 V, before the core had the headroom
to run, and nothing re-armed it after a dip.

Fix
---

The start-up now watches the core current. MP16, equal to MP3, copies the core current into
RS1 and RS2 (625 and 525 squares of rppd). The node sense therefore reaches about 1.5 V at the
nominal current at every corner, because the current goes as 1/R of the same material. MN17
compares sense with its own threshold against the weak load MP18, and its drain lowi drives
the injector MN20, a 1u/10u NMOS that draws a few microamps from pgate. While lowi is high,
MN21 shorts RS2, so the injector stops only once the core carries 0.6 to 0.9 of its current
(0.57 at ss_hot, 0.70 at tt, 0.73 at ff_cold and 0.87 at ss_cold on a 20 us ramp), where the
core's own loop gain is well above one. With RS2 back in the path, it re-arms only below 0.3 to
0.5 of the current. The hysteresis matters at ss_cold, where the vbe share is about two thirds
of the core current and the core's loop gain stays near one up to about 60% of it. A first
version without RS2 and MN21 held one ss_cold sample at half its current with the injector
partly on for 10 us, and started it 2.1 us after the 20 us ramp.

At the nominal current lowi sits at 7 to 9 mV, so MN20 is off and the outputs do not move
(bias_spread gives 12.1266% at ss_cold before and after). MP16 and MP18 draw about 5 uA and
1.3 to 3.6 uA from vdd. In power-down MP18 is off, MN19 holds lowi low and pgate is parked at
vdd, so the start-up draws nothing. The zero-current state is no longer a DC solution.

Results
-------

On commit f8aabc7, ``signoff sim signoff/caesura.toml bias_ramp bias_start --corner
tt,ss_hot,ss_cold,ff_cold`` (30 mismatch samples at each corner for bias_ramp):

======== ============== ======================= ============ ============
Corner   ramp_start_us  ramp_final_pct, range   start_ns     spread_pct
======== ============== ======================= ============ ============
tt       0              0.34 to 4.6             778          1.3
ss_hot   0              10.9 to 14.4            931          11.8
ss_cold  0              10.9 to 15.4            737          12.1
ff_cold  0              9.4 to 14.1             658          11.9
======== ============== ======================= ============ ============

Every sample reaches its current before each ramp ends, and after the dip, at the four
corners. The dip takes sense down to 0.13 V and lifts lowi to 1.4 V, so the start-up re-arms.
The rows bias_ramp (30 samples at tt and ss_cold) and bias_ramp_corners hold the bench to
2 us. The planted fault bias_injector_off ties MN20's gate to vss, and bias_ramp then gives
20 us at every sample, because without start current the core stays at zero. It gives 20 us at
the four corners without mismatch too (ibmain below 1 nA after every ramp and dip), so the
fault is aimed at bias_ramp_corners, which catches it in four runs.
