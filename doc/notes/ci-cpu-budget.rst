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

Eight simulations at once
-------------------------
Run O of the README, the first ``.ci/run`` with the model bench, the control logic in the
function and wake benches and the boost fault (commit f6f0566, a fresh clone on an otherwise
idle machine), took 320.0 user and 1.5 system CPU-minutes and 52.4 minutes of wall time, with
eight simulations at once. On the same machine the same benches had cost run N 229 CPU-minutes
without the model bench and the boost fault, while other simulations shared it. The offset
samples of run O took about 1.7 times the analysis time of run L for 14 % fewer time points,
and the model bench at tt took 372 CPU-seconds there against 210 in a ``signoff sim`` beside
two other simulations.

``.ci/run`` now passes ``-j`` to the sign-off command with the machine's core count, at most
four, which on a two-core machine is two, as before. Run P, the same tree with four at once
(commit e75fb02), took 259.7 user and 1.6 system CPU-minutes and 74.6 minutes of wall time,
19 % less CPU time than run O. The model bench at tt still took 374 CPU-seconds there, so
part of the cost is this machine and not the number of runs at once.

Run P is still 61 CPU-minutes over the budget, and the item stays open. The largest shares of
its analysis time are the 30 offset samples (74 min), the function runs with those of the S5
fault (50 min), the model bench with its fault (30 CPU-min), thd (20 min) and wake (16 min).
The next levers are the offset bench's ten 2 MS/s conversions, of which the first six are
warm-up, and the function bench's eight warm-up conversions on the slow bias, of which the
first judged one is within 30 uV of its settled level after six.

The host's speed
----------------
One deck, the first 3 us of offset sample 1 of run P, run as one ngspice on an otherwise idle
machine, took 36.8 CPU-seconds at 03:30 UTC on 2026-12-23 and 52.8 to 59.2 CPU-seconds from
04:00 on, with nothing else running. At the fast time, four copies at once took 37.4 to 38.5 s
each and eight took 40.9 to 42.9 s. The CPU time of the same work on this virtual machine
therefore changes by about 60 % with its host's load, which the machine cannot see (its steal
counter hardly moved), while four simulations at once cost about 2 % more than one and eight
about 15 %. Part of the difference between runs O and P is the host, not the number of runs
at once. The closing CI is now started once that deck takes under 42 s, and the deck is run
again after it; both readings stand beside the run's CPU time.

Two more cuts, with every judged sample kept:

* offset takes nine 2 MS/s conversions, the last one x2 (was ten, two x2). Over the 30 samples
  the fast x2 figure moved by at most 3.1 uV (run P's two x2 conversions agreed within
  6.2 uV) and the other three figures by at most 2.0 uV. With two conditioning periods in place
  of four the slow figures moved by up to 120 uV, and with three by 23 uV on the first sample,
  so four stay. Side by side, sample 1 took 138 CPU-seconds against 153 for run P's deck.
* function drops six conversions on the slow bias (was eight), 10 us less of 200 kHz record.
  At tt both runs gave the error of run P within 3e-6 % FS, and the first judged conversion
  moved 5.9 and 6.1 uV from the last warm-up one.

Run Q of the README, the ``.ci/run`` on commit ea7e83c with both cuts, in a fresh clone with
an empty HOME, was green and took 201.8 user and 1.0 system CPU-minutes and 56.1 minutes of
wall time. The probe deck took 41.0 CPU-seconds before it and 39.0 after it. Its figures equal
run P's in every row but two, which moved by 3e-6 % FS (function, tt, vicm 1.5 V) and 0.09 uV
(offset sigma, x2, 200 kS/s). It was still 2.8 CPU-minutes over the budget. A looser tolerance for the
offset deck, tried next, stopped three of the 30 samples in run S and was taken back (note
*Transient tolerance and CI time*); run T below is the run that met the budget.

Saturation-margin pivots
------------------------
The ota_loop bench, run alone at the four corners with ``signoff sim signoff/caesura.toml
ota_loop -j 4`` on commit 31fb9c5, took 365.7 user CPU-seconds and 191 s of wall time, and the
ota configuration's copy of it 362.4. Of the ff_cold run, 121 s went to the saturation-margin
deck, against 4 s at the other corners: with ngspice's default pivots its four cases failed
dynamic gmin stepping, true gmin stepping, source stepping and finally the transient .op
("timestep too small"), about 28 CPU-seconds and 39 000 iterations each, before the second
pivot setting (pivrel 0.01) found them. Taken first in the margin cases only, pivrel 0.01 finds
all four at every corner at the first attempt, and every level that the deck prints is the same
as before at all four corners. The loop cases keep ngspice's defaults first, because there the
pivots that serve differ from case to case. The same bench then took 253.6 CPU-seconds and 83 s
of wall time (commit 28b784d). The bench runs in both configurations and for the boost fault,
so the cut is worth about 5 CPU-minutes of a ``.ci/run``.

The ``ac`` runs of the loop cases repeat the .op each time, by gmin stepping, and take about
0.66 CPU-seconds each against a few hundredths with a ``.nodeset`` of the case's own levels
(14 iterations instead of 788, tried by hand on the tt deck). Writing each case's levels in a
first pass and setting them as nodesets in the second would save about 30 CPU-seconds a run of
the bench; it is not built yet.

A settle record with both ranges
--------------------------------
The settle bench powers up four times (x8 and x2, each with a normal and a tenfold amplify
phase). One record holding both ranges, with the tenfold conversion two conversions after the
judged one and three x2 conversions after the range change, run with ``signoff sim
signoff/caesura.toml settle -j 4`` on commit 31fb9c5 with that deck, took 118 to 134 analysis
seconds a corner against about 171 for the four records in run S, but its figures moved to 0.00025 to 0.0082 % FS
(x8) and 0.00073 to 0.0016 % FS (x2), against 0.0000087 to 0.0046 and 0.0000032 to 0.00014
in run Q: the later conversion sees the channel still drifting after its power-up and, for x2,
after the range change, which the four records with the same history do not. It was not kept.

Run T
-----
Run T of the README, the ``.ci/run`` on commit 28b784d with the offset deck at ``reltol=2e-4``
(note *Transient tolerance and CI time*) and the saturation-margin pivots above, in a fresh
clone with an empty HOME, was green: both configurations signed off, all six faults were caught
and the 101 tests passed. It took 175.5 user and 0.9 system CPU-minutes and 48.2 minutes of
wall time on eight cores at four simulations at once, with the probe deck at 41.8 CPU-seconds
before it and 38.1 after it. Every row's figure is within 0.01 % of run Q's. The item is
closed; on a slower hour of the host (the probe at up to 70 s), the same tree would cost more,
and the nodesets of the ``ac`` runs described above are the next lever if it must.

The budget scaled to the probe
------------------------------
The budget is now 150 CPU-minutes scaled to a 40 s probe, so that CI ends inside two hours on
a two-core machine in a slow hour of the host too. ``.ci/run`` runs the probe deck
(``tools/probe.py``) after the build and before the sign-off runs, and prints the CPU time of
the whole run, as measured and scaled by 40 s over the probe's reading. Run T, at 176.4
CPU-minutes with the probe near 40 s, is about 26 CPU-minutes over.

``signoff sim`` of single benches at tt on commit d2596a3, with up to thirteen simulations
sharing the machine and the probe at 56 to 68 s, gave these CPU times (user, each bench's
runs at tt together): thd 2034 s (two runs), settle 630 s, function 1189 s (two runs), power
413 s, wake 384 s, ota_loop 141 s, boot_stress 173 s (two runs), clock 114 s, noise 31 s,
bias_start 27 s, and an offset sample about 190 s. Counted with their runs in CI, the
function runs with those of the S5 fault, the 30 offset samples and the model bench with its
fault take about three fifths of the whole.

Tried on the way:

* The injector fault is aimed at bias_ramp_corners in place of bias_ramp, four runs in place
  of sixty (note *Bias core stalls on a slow supply ramp*). Kept.
* The model bench's zero-input run (note *Model injection from the compared record*) adds
  about ten 2 MS/s conversions to each model run, five runs in CI.
* offset with three warm-up conversions at 2 MS/s in place of six (three periods less): 18 %
  less CPU time a sample, but the fast x8 figure of sample 1 moved by 51 uV, because that
  sample still moves by 19 to 41 uV a conversion there. Not kept.
* offset with one x8 conversion at 2 MS/s in place of two (one period less): on samples 1 to 8
  at tt the fast figures moved by at most 4.1 uV and the slow ones by at most 0.2 uV, for
  3.7 % less analysis time. Not kept, because the cut is about a minute of a CI run.
* settle could take the normal amplify phase's read from the tenfold record, whose first
  4.25 us are the same simulation, and save about half of the bench. It was not built,
  because the converter's strobe kicks the output by about 0.01 % FS as it reads, and that
  kick would then land in one read of the pair and not in the other.

Run V of the README, the closing ``.ci/run`` on commit c252130 in a fresh clone with an empty
HOME, was green: both configurations signed off, all six faults were caught and the 106 tests
passed. It took 361.1 user and 1.9 system CPU-minutes and 98.3 minutes of wall time on eight
cores at four simulations at once. The probe took 58.0 CPU-seconds before it and 61.6 after it,
and ``.ci/run`` printed 250.3 CPU-minutes scaled to a 40 s probe. Run V costs 2.06 times run T,
while its changes add about 3 to 5 CPU-minutes of work at run T's speed (ten more conversions in
each of five model runs, less 56 bias_ramp runs of about 4 s) and the probe read 1.4 to 1.6
times run T's. In this hour the lone probe therefore understated how much the host slowed four
simulations at once. The model bench took 39.9 CPU-minutes at the four corners and 7.7 for
its fault. The budget stays open, and the wall time, 98 minutes, is within 22 minutes of the
two-hour limit on this machine in such an hour.

Run W, the closing ``.ci/run`` on commit 2a89bbc (a test and a comment changed since run V), was
green with the same figures. It took 309.1 user and 1.6 system CPU-minutes and 85.9 minutes of
wall time, with the probe at 53.9 CPU-seconds before it, 230.6 CPU-minutes scaled. Both runs are
over 200 CPU-minutes as measured as well as over the scaled budget.
