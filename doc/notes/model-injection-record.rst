Model injection from the compared record
========================================

The model's output at zero input, INJECTION_X8 and INJECTION_X2, was the mean of zero-input
conversions of the same transistor record whose x8 staircase the model bench then compared
with the model: the last two of eight x8 conversions ahead of the staircase, and two x2
conversions after it. The zero level of the compared record was therefore matched by
construction, and the agreement figure (0.0049 to 0.0170 % FS in run P) did not show that a
model fed only from other simulations matches the transistors. Every other parameter came
from block simulations.

Cause
-----
The zero-input conversions were added to the staircase record to save a run, and the bench
judged the staircase against a model fed from that record's own run. No test checked where a
parameter came from.

Fix
---
The model bench runs the channel at zero input in a run of its own (``model_zero``, the same
deck template with every level at zero) and takes the injection from it: ten x8 conversions
with the last two averaged, then two x2 conversions averaged. The x8 level is taken at
conversions 8 and 9, which the compared record spends on its staircase, so the two runs share
no judged conversion. The compared record keeps its eight zero-input warm-up conversions and
the staircase, and no longer holds x2 conversions. A test of the bench adds 1 mV to the
zero-input conversions of a stand-in compared record and requires that no parameter moves.
It failed before the change and passes after it.

Run U of the README, the model bench alone at each of the four corners on commit ddbd343,
gave these figures. Every other parameter equals run P's.

.. list-table::
   :header-rows: 1

   * - Corner
     - Injection, x8 (uV)
     - Injection, x2 (uV)
     - Agreement (% FS)
     - Agreement before (% FS)
   * - tt
     - 117.6
     - 67.0
     - 0.01433
     - 0.0138
   * - ss_hot
     - 96.5
     - 56.6
     - 0.00575
     - 0.0049
   * - ss_cold
     - 96.7
     - 53.6
     - 0.00893
     - 0.0103
   * - ff_cold
     - 140.6
     - 78.5
     - 0.01766
     - 0.0170

The x8 level of the zero-input run still falls by 2 to 6 uV a conversion at conversions 8
and 9, so it lies 10 to 28 uV below the level that the old bench took two conversions
earlier. The x2 conversions agree within 0.7 uV. ff_cold keeps the least margin, 0.0023 % FS
(47 uV at the output), with most of its difference a gain slope (see the document
*Real-number model*, section *What the model leaves out*).

The zero-input run adds twelve conversions to the bench and the compared record loses two,
so a model run costs about ten more 2 MS/s conversions, about 110 CPU-seconds at tt at the
old record's rate (280 s of analysis time for its 26 conversions in a ``signoff sim`` at tt on commit
d08d485).
