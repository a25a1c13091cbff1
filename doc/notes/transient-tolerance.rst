Transient tolerance and CI time
===============================

What failed
-----------
Run Q of the README, the ``.ci/run`` on commit ea7e83c in a fresh clone with an empty HOME,
was green but took 201.8 user and 1.0 system CPU-minutes, over the budget of 200, even with
the offset and function records of the note *CI over its CPU budget* shortened.

Cause
-----
``rusage all`` on the first 3 us of an offset sample (Sparse, reltol 1e-4) gave 36.9 s of
analysis, of which 30.2 s were spent loading the matrix, that is evaluating the PSP devices,
4.1 s factoring and 1.2 s solving. The run took 21668 Newton iterations for 4911 accepted
and 1587 rejected time points. The cost is the number of device evaluations, and reltol sets
both the Newton convergence test and the truncation-error test that choose that number.
``reltol=1e-4`` dates from the time when the channel transients stopped at switching edges
(see the note *Transient stops at the switching edges*). Several causes of those stops were found
and mended later: the shunt resistors, the reference fixtures, the ramp breakpoints, the
slow-speed start and the clock generator's delay resistors.

What was tried
--------------
The channel transients were run at a looser ``reltol`` with the KLU solver, the offset deck
first, because it runs 30 times in CI. vntol, abstol, itl4 and the maximum steps stayed.

Offset sample 1 at tt, the whole deck, four runs side by side on the same machine:

.. list-table::
   :header-rows: 1

   * - Solver and reltol
     - CPU s
     - Time points
     - x8 fast (mV)
     - x2 fast (mV)
     - x8 slow (mV)
     - x2 slow (mV)
   * - Sparse, 1e-4
     - 102.7
     - 12594
     - -0.425314
     - -0.510389
     - -0.456935
     - -0.552366
   * - Sparse, 2e-4
     - 86.0
     - 10294
     - -0.425333
     - -0.510388
     - -0.457023
     - -0.552426
   * - Sparse, 5e-4
     - 65.3
     - 7945
     - -0.425532
     - -0.510547
     - -0.457271
     - -0.552738
   * - KLU, 5e-4
     - 62.2
     - 7945
     - -0.425531
     - -0.510545
     - -0.457231
     - -0.552765

At 5e-4 with KLU the four figures moved by 0.16 to 0.40 uV, against a sigma of 0.63 to 0.92 mV
over the samples and the row's 1.5 mV, and the run took 39 % less CPU time.

The first try, run R of the README (commit 04e683e), put every channel transient at 5e-4 with
KLU. It was stopped after its first function runs: their worst errors were 0.0369 and
0.0367 % FS at tt and 0.0251 and 0.0204 % FS at ss_hot (vicm 0.5 and 1.5 V), against 0.0191,
0.0203, 0.0157 and 0.0158 % FS in run Q. Against the same conversions of run P, which gave
run Q's figures at tt, single outputs moved by up to 0.37 mV at tt, vicm 0.5 V (x2, +0.89972 V
to +0.89935 V), 0.019 % FS. The function row allows
0.5 % FS, but the model's agreement row allows only 0.02 % FS, and a bench's own error must
stay well below what its row judges. The zero input of the offset bench keeps its outputs
near zero, where the same tolerance cost under a microvolt, so only that deck kept 5e-4.

KLU alone, at ``reltol=1e-4``, was tried on the function bench at tt beside the thd bench
(commit 04e683e with the tolerance put back): the errors were 0.0190966 and 0.0205933 % FS
against run Q's 0.0190965 and 0.0202956, and single outputs moved by up to 50 uV. That is the
numerical noise of 1e-4 itself, and the time saved was not seen beside the host's swings, so
those decks kept Sparse and the figures that run Q signed off.

Run S (commit 97b1487), the ``.ci/run`` with the offset deck alone at 5e-4 with KLU, stopped in
three of the 30 offset samples (20, 26 and 27) with "Timestep too small" at the bias
generator's PNP xq1, at 0.26, 4.3 and 6.3 us, so its offset rows could not be judged. Sample 1,
the only one tried before, had completed. This is the kind of stop that the note *Transient stops
at the switching edges* describes for looser settings. Which of the two changes, the tolerance
or the solver, lets the PNP stop was not found. Every other row and all five faults passed,
and the ota configuration signed off. Run S took 200.6 user and 1.1 system CPU-minutes and
55.6 minutes of wall time, with the probe deck of the note *CI over its CPU budget* at 46.4
CPU-seconds before it and 38.4 after it, against 41.0 and 39.0 for run Q.

Reltol 2e-4 with Sparse
-----------------------
The offset deck alone was then run at ``reltol=2e-4`` with Sparse, all 30 samples at tt, with
``signoff sim signoff/caesura.toml offset --corner tt -j 8 --out build/osim2`` on the tree of
commit 2ca2658 with that one line changed. Every sample completed. Against the 30 samples of
the same deck at ``reltol=1e-4`` (``--out build/osim``, an earlier run whose deck differed in that line alone), each sample's four
offsets moved by at most 0.07 (x8), 0.16 (x2), 0.17 (x8, 200 kS/s) and 0.21 uV (x2, 200 kS/s),
and the four sigmas by under 0.005 uV (0.7577, 0.9190, 0.6323 and 0.7784 mV in both). The
analysis time of the 30 samples was 50.1 minutes against 89.3, but the two runs did not share
the machine at the same hour, so only the side-by-side 16 % of sample 1 above is taken as the
saving. The offset deck now runs at 2e-4 (commit 31fb9c5).

The same setting was tried on two more benches, on the tree of commit 31fb9c5 with that one
line changed, and not kept:

* function, at tt: the errors were 0.022552 and 0.024072 % FS against 0.0190965 and 0.0202956
  (vicm 0.5 and 1.5 V), and single outputs moved by up to 180 uV (x2 at -0.3 V). That is
  too close to what the model's agreement row judges, so function keeps 1e-4.
* wake: 110.7 against 138.3 analysis seconds side by side at tt, with the error moving from
  1.77e-5 to 3.71e-5 % FS, but in a run at the four corners the ss_cold run stopped at 3.26 us with "Timestep too
  small" at the bias generator's PNP xq1, the device of run S's stops. Wake keeps 1e-4.

The bias PNP has now stopped a run at both looser settings tried (5e-4 in run S, 2e-4 here),
at some corner or seed. That is a weakness of the bias core's numerical behaviour at its start-up that no
bench at ``reltol=1e-4`` shows; it was not traced further in this work.

Outcome
-------
Only the offset deck runs at ``reltol=2e-4``; every other transient keeps Sparse at 1e-4.
Run T of the README is the ``.ci/run`` on that tree, with the second cut of the note *CI over
its CPU budget* (section *Saturation-margin pivots*).
