Second harmonic of the single-sided input at 3.0 V
==================================================

The shunt moves inp alone while inn stays on its common mode, so the boot switch on inp
carries the whole 0.9 Vpp input and its error does not cancel against the other side. At
3.0 V the thd bench gives -69.1 dBc at ss_hot, with HD2 on top, against -79.6 dBc at tt.
The row thd_x2 is set at tt only (at most -66 dBc), so no row fails. The aim was -75 dBc at
ss_hot and ss_cold, at vicm 0.5 and 1.5 V, with the single-sided drive of the bench left as
it is. The attempt below reached it at ss_cold and missed it at ss_hot by 2.2 to 2.4 dB, with
every other row still met, and it is kept. The switch is otherwise the one described in the
note on the boot switch's terminal voltages.

Cause
-----

``tools/switch_probe.py`` simulates the clock path, both boot switches and the capacitor
array with the thd bench's shunt and clock, at x2 and with no amplifier. It reads 16 held
samples (7 cycles, 875 kHz) as v(xp) - v(xn) late in p2, and the same charge as tracked
when p1p falls. Each variant changes the switch netlist, and none of them is a circuit that
can be built as it stands. At ss_hot, vicm 1.5 V:

================================================= ============== =================
Variant                                           Held HD2 (dBc) Tracked HD2 (dBc)
================================================= ============== =================
As drawn (Msw 8 um, Cboot 0.6 pF)                 -70.8          -71.3
Msw's bulk on its input (no body effect)          -78.7          -84.0
Ideal gate drive, in + 2.02 V                     -70.9          -71.5
Ideal gate drive and bulk on the input            -77.7          -82.4
pre held at vdd (boot level 2.81 V, not 2.02 V)   -76.4          -78.2
S2 on p1, opening with the boot switch            -70.7          -71.1
Msw 16 um, Cboot 1.2 pF                           -75.2          -76.6
Msw 24 um, Cboot 1.8 pF                           -76.3          -78.4
Msw 32 um, Cboot 2.4 pF                           -77.2          -79.7
================================================= ============== =================

The variants of 16 to 32 um also have Mlift, Mcasc and Mpull at 8 um. The probe's HD3 is
below -96 dBc in every variant.

The body effect on Msw dominates. The boot network holds Vgs of Msw at 2.014 to 2.021 V over
the whole input swing (1.05 to 1.95 V), and an ideal gate source changes nothing, so neither
the boot capacitor's divider nor the boot level's spread over the swing matters. With Msw's
bulk on vss, its threshold rises with the input at a fixed Vgs, so its on-resistance rises
with the input and the tracking error (on-resistance times Cs times the input slope) carries
a second harmonic. Removing the body effect gains 8 dB. The charge injected at turn-off and
the bottom-plate timing do not matter: opening S2 on p1 together with the switch gives the
same figure. The boot level acts only through the overdrive, so lifting pre by Mdio's
threshold gains 5.6 dB, and widening Msw acts through the lower resistance, 4.4 dB for twice
the width and 6.4 dB for four times. At ss_cold the probe gives -74.5 dBc as drawn and
-81.3 dBc at 32 um.

Fix
---

Msw's bulk cannot follow its input without an isolated p-well, and a boot level at the full
supply puts Msw's gate-source at the supply (3.3 V at tt, 3.6 V at ff_cold), at the rating
with no margin for the edge kicks that the note on the boot switch's terminal voltages
describes. The attempt therefore widened the switch: Msw 32 um in 4 fingers, Cboot 2.4 pF
(40 um square, scaled with Msw's gate), and Mlift, Mcasc and Mpull 8 um for the larger gate.
The gate then rises within 1 ns and falls under 0.5 V within 1.0 ns of p1 at ss_hot (0.58 ns
before), inside the non-overlap of the clock. It is commit 8ddc30c.

THD and HD2 from ``signoff sim signoff/caesura.toml thd --corner CORNER --at vicm=VICM``,
with HD2 read from the run's thd.dat with the bench's own warm-up and 64 samples:

======== ====== ========================= ===================== ===============
Corner   vicm   Before THD, HD2 (dBc)     After THD, HD2 (dBc)  After HD3 (dBc)
======== ====== ========================= ===================== ===============
tt       1.5 V  -79.6, -80.5              -84.6, -90.0          -86.6
tt       0.5 V  -79.6 to -79.9 (README)   -84.7, -89.8          -86.6
ss_hot   1.5 V  -69.1, -69.7              -72.6, -73.9          -79.1
ss_hot   0.5 V  -69.5, -70.1              -72.8, -74.0          -79.3
ss_cold  1.5 V  -72.5, -73.1              -76.3, -78.0          -81.4
ss_cold  0.5 V  not run                   -76.6, -78.2          -81.6
ff_cold  1.5 V  stops (review)            -95.9, -99.3          -103.4
ff_cold  0.5 V  -87.8 (review)            -96.1, -101.0         -99.7
======== ====== ========================= ===================== ===============

The "before" figures are runs of commit e4a877b, except those marked README or review,
which come from the README's run L and from the design review's runs. HD3 did not move at
ss_hot (-79.3 and -79.2 dBc before). It is the same HD3 that remains with the shunt voltage split about vcm
(THD -78.5 dBc there), so at ss_hot THD cannot reach -75 dBc unless HD2 falls to about
-77.6 dBc. The attempt met -75 dBc at ss_cold at both common modes and missed it at ss_hot
by 2.2 to 2.4 dB. ff_cold at vicm 1.5 V completed this time, with no "timestep too small".

The channel gains 4 dB less than the probe: the probe predicts -77.2 dBc HD2 at ss_hot,
vicm 1.5 V, and the channel gives -73.9 dBc. Part of the channel's HD2 therefore comes from
outside the switch, most likely from the amplifier, whose summing nodes see the sampled
common mode move with the signal under the single-sided drive. That part was not
investigated and is open.

The other rows with the attempt (commit 8ddc30c), against the same benches on e4a877b where
they were rerun:

=============================== ========================= =============================
Row, corner                     e4a877b                   8ddc30c
=============================== ========================= =============================
Function, tt, vicm 1.5 V        0.0186 % FS               0.0201 % FS
Function, tt, vicm 0.5 V        0.0183 % FS               0.0191 % FS
Function, ss_hot, 1.5 and 0.5 V not rerun                 0.0104 and 0.0101 % FS
Settling x8 and x2, tt          not rerun                 1.5e-5 and 6.1e-6 % FS
Settling x8 and x2, ss_hot      0.0046 % FS (README)      0.0046 and 1.6e-5 % FS
Boot-switch stress, both vicm   0 V tt and ff_cold,       0 V tt and ff_cold,
                                -0.3 V ss_hot and ss_cold -0.3 V ss_hot and ss_cold
Non-overlap, all corners        2.44 to 4.09 ns (README)  2.46 to 4.16 ns
Lead of p1p and p2p, all        1.28 to 2.54 ns           1.28 to 2.54 ns
Power, tt, 2 MS/s and 200 kS/s  1.57 and 0.204 mW         1.573 and 0.204 mW
=============================== ========================= =============================

Every row is still met. The function figure at tt rose by up to 0.0015 % FS (limit 0.5),
with the samples moved by about 30 uV towards negative outputs, and the non-overlap at ss_hot
rose from at most 4.09 ns to 4.16 ns (limit 5), as Mpull discharges the larger gate into p1.
The switch was first restored to 8 um for those two moves (commit 6801c69). Both are small
against their limits, and THD improves by 3.5 to 5 dB at every corner, so the 32 um switch was
applied again on the channel with the new bias start-up. The transient benches at the four
corners were then run on it, as recorded in the document *Crossings*. The 32 um switch is the
largest single step found. To reach -75 dBc at ss_hot, the HD2 from outside the switch must
be found and removed as well, or the boot level must be raised within the ratings.

Runs
----

These runs made the figures:

- On commit e4a877b: ``signoff sim signoff/caesura.toml thd --corner ss_hot --at vicm=1.5``,
  the same at ss_hot with vicm 0.5 V and at ss_cold with vicm 1.5 V, ``thd --corner tt --at
  vicm=1.5``, and ``function --corner tt`` at both vicm.
- On commit 8ddc30c: ``signoff sim signoff/caesura.toml thd --corner CORNER --at vicm=VICM``
  and ``boot_stress`` the same way, at the four corners and both vicm, ``function`` at tt and
  ss_hot (both vicm), ``settle --corner tt`` and ``--corner ss_hot``, ``clock`` at the four
  corners and ``power --corner tt``.
- With the 8 um switch of commit 6801c69 netlisted (the switch of e4a877b): ``python3 tools/switch_probe.py ss_hot
  1.5 NAME:CHANGES...`` and ``ss_cold 1.5``, each variant given as netlist changes, for
  example ``bulk:bulk=in``, ``gate:gate=2.02``, ``pre:pre=vdd``, ``s2p1:s2=p1`` and
  ``w32:Msw.w=32u,Msw.ng=4,Cboot.w=40u,Cboot.l=40u,Mlift.w=8u,Mcasc.w=8u,Mpull.w=8u``.

The thd baselines at tt vicm 0.5 V, ss_cold vicm 0.5 V and ff_cold were not rerun. Settle
at tt, function at ss_hot and the clock rows were not rerun on e4a877b, so their "before"
figures are the README's. offset, wake, noise
and ota_loop were not run with the attempt.
