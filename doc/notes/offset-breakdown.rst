Amplifier offset by device group
================================

The channel's input-referred offset is the amplifier's offset times the charge gain of the
summing node, plus the share that S5 stores on Cf in p1:

.. math::

   V_{os,in} = V_{os} \left( \frac{C_s + C_f + C_p}{C_s} + g_m R_{S5} \frac{C_f}{C_s} \right)

The offset rows need 1.5 mV sigma in both ranges and at both speeds, so the amplifier itself
must stay near 0.5 mV.

How it was measured
-------------------

The breakdown comes from a DC operating point of the main amplifier, both
gain-boost auxiliaries and the bias cell, taken from the netlists of ``make netlists``. A
behavioural fixture holds both inputs at vcmi (1.6 V) in unity differential feedback, and a
second one holds the output common mode at vcmo through vcmfb. The offset is the input
difference that the loop settles to. The kit's mismatch section (``mos_tt_mismatch``) is
loaded at 27 C and 3.3 V with ``.option seed`` 1 to 30, the seeds of the offset row. For one
group, every MOS outside it gets ``mm_ok=0``, which turns off its Vth, mobility, width and
length draws. Each operating point takes under a second, against about four minutes for one
sample of the offset bench.

Breakdown
---------

Sigma in mV over the 30 seeds. Each group is a separate set of draws, so the groups do not add
up exactly to the whole.

========================================= ============ ============ ============ ============
Group                                     Before, fast Before, slow After, fast  After, slow
========================================= ============ ============ ============ ============
Every device                              1.41         1.29         0.50         0.44
Input pair                                1.65         1.50         0.53         0.42
NMOS current sources (fixed part)         0.33         0.43         0.17         0.18
NMOS current sources (CMFB part)          (none)       (none)       0.09         0.10
PMOS and NMOS cascodes                    below 0.001  below 0.001  below 0.001  below 0.001
Source bias diode (vbn)                   (none)       (none)       below 0.001  below 0.001
NMOS cascode boost                        0.01         (not run)    0.01         0.01
PMOS cascode boost                        0.03         (not run)    0.01         0.01
========================================= ============ ============ ============ ============

A 3 nm longer gate on one input device moved the offset by 1.08 mV (fast) and 0.96 mV (slow)
with the 0.5 um pair, and by 0.28 mV and 0.17 mV with the 1.25 um pair. The length term of
the old pair was therefore about 1.5 mV for the pair, which is nearly all of its 1.65 mV.

With the old amplifier and its weak S5, the factors 1.49 (x8) and 2.19 (x2) predict 2.1 and
3.1 mV at 2 MS/s, against 2.63 and 3.84 mV from 26 samples of the offset bench.

Changes
-------

* Input pair: 500/1.25 um (was 400/0.5 um). The tail went from 16 to 24 units (264 uA) to
  hold the loop bandwidth against the larger gate capacitance.
* NMOS current sources: 270/5 um on a fixed gate (vbn, from the diode MNB) in parallel with
  90/5 um on vcmfb (was 120/3 um on vcmfb). A single 360/5 um device on vcmfb slowed the CMFB
  so much that the outputs stayed at the rail (see ``cmfb-source-gate-load``).
* S5: 24 um NMOS and 24 um PMOS, 95 ohm at 27 C (was 1.1 kOhm), so gm R(S5) is 0.14.

With the pair's gate capacitance of 1.73 pF (fast) and 1.19 pF (slow) in Cp, the formula
above gives about 1.0 mV (x8) and 1.2 mV (x2) at 2 MS/s, and 0.7 and 0.9 mV at 200 kS/s.

Result
------

``signoff sim signoff/caesura.toml offset --corner tt --samples 30`` (every sample completed):

=========== =============== ===============
Range       2 MS/s (mV)     200 kS/s (mV)
=========== =============== ===============
x8          0.90            0.66
x2          1.09            0.81
=========== =============== ===============

Against the first landing (2.63, 3.84, 2.15 and 2.84 mV) the offset fell by a factor of 2.9
to 3.5.

With the extracted amplifier
----------------------------

The same run on the extracted amplifier (the CI run on commit ba66e45) gave
1.25, 1.53, 0.85 and 1.06 mV, so offset_x2 missed its row. Each sample there draws its
mismatch in the extracted netlist's device order, so its 30 samples are not the schematic's
30, and one of them alone stood at +4.25 mV (x2).

The kit draws the gate-length deviation (3 nm sigma) once for each instance, whatever its
width, and the fingers that Magic extracts were merged back into one device for each input
transistor. The layout, though, draws each input transistor as ten 5-finger units in common
centroid. The schematic now shows each input transistor as the instance array it is drawn
as (``MP1[9:0]`` and ``MP2[9:0]``, 50/1.25 um and 5 fingers each), and ``make extract``
merges the pair's fingers unit by unit (``merge_fingers.py --unit``), so every unit takes its
own draw in both netlists. Everything else stays merged, because the other groups add little
offset and every extra device costs transient time.

The operating-point breakdown over 80 seeds at 2 MS/s gave 0.52 mV for the whole amplifier
as before, 0.37 mV with the pair in its units, and 0.31 mV with the NMOS current sources in
their 3-finger units as well (not adopted). At 200 kS/s the pair in units gave 0.37 mV.

``signoff sim signoff/caesura.toml offset --corner tt --samples 30`` on the extracted
amplifier with the pair in units (run F):

=========== =============== ===============
Range       2 MS/s (mV)     200 kS/s (mV)
=========== =============== ===============
x8          0.76            0.65
x2          0.92            0.80
=========== =============== ===============

The attempts on offset_x2 were the 0.5 um pair (3.84 mV), the 1.25 um pair (1.09 mV on the
schematic, 1.53 mV extracted) and the pair in its drawn units (0.92 mV extracted). The whole
sign-off run after the later changes to the bias core and the PMOS cascodes' reference (the
README's run H) gave 0.70, 0.85, 0.60 and 0.74 mV in the same order as the table.
