CI over its CPU budget
======================

CI must stay under 200 CPU-minutes, user plus system, so that it ends inside two hours on a
two-core machine.

What failed
-----------
The ``.ci/run`` on commit 35cd306, in a fresh clone with an empty HOME, passed but took
200.8 user and 0.8 system CPU-minutes. The input pair in its ten units a side adds 18 devices
to every channel transient (about 5% on the offset samples), boot_stress runs twice as often,
and the same benches took 10 to 15% more time there than in run H of the README, with
no change between them.

Fix
---
Three benches simulate less, with every sample and every judged conversion kept:

* offset runs four 2 MS/s periods with the slow bias before the 200 kS/s clock (was five
  and a half) and takes two x8 and two x2 conversions at 200 kS/s with none dropped (was
  three and two, with one dropped). The 200 kS/s conversions agree within a few microvolts
  from the first one. On the first four seeds the slow figures moved by at most 1.8 uV
  and the fast ones not at all, and the 30-sample sigmas of run K equal those of run H
  within 1 uV. One sample took 127 to 140 CPU-seconds against 159 for the full record, in
  runs that did not share the machine in the same way.
* thd takes 8 warm-up conversions instead of 16 before its 64. The records of run H give
  -79.84 and -79.64 dBc with 16 and -79.91 and -79.62 dBc with 8.
* power conditions the slow bias for ten 2 MS/s periods instead of sixteen and averages two
  200 kS/s periods after one warm-up period, instead of four after two. Run K gave 1.5684
  and 0.20364 mW against 1.5684 and 0.20365 mW in run H.

The next ``.ci/run``, on commit 0499c9c in a fresh clone (the README's run L), took 163.4
user and 0.7 system CPU-minutes and 25.3 minutes of wall time on eight cores, with every
figure as before.
A last run on commit cee1049, with the same benches, took 176.0 user and 0.7 system
CPU-minutes, so the same tree varies by about 8% from run to run on this machine.
