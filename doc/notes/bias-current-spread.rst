Bias current spread over corners
================================

The bias core sums two currents on rppd, so its current goes as 1/R and is nearly flat in
temperature. In each core branch the pnpMPA Q1 puts its vbe over R3A (973 squares), and the
difference of vbe between Q1 and the 24 units of Q2 lies over R2 (152 squares). MN1 and MN2 are
equal and carry equal currents from MP3 and MP4, so nb follows na and R3B repeats R3A on the
other side. At tt each branch carries about 5.1 uA, 2.9 uA in R3A and 2.2 uA in R2. MP13 copies
the core into the diode MN14, whose 4u/4u units feed the output mirrors as before, and its width
(0.92 of MP3) centres the outputs on their nominal currents. MN15 parks ncore at vss in
power-down. The ports did not change. The start-up was later replaced (see the note *Bias core
stalls on a slow supply ramp*).

The old constant-gm core went as 1/R squared and rose with temperature in strong inversion, so
the rppd corner and the temperature added. It gave 11.5% at tt, 20.3% at ss_hot, 18.8% at
ss_cold and 14.2% at ff_cold.

Results
-------

You repeat the spread with
``signoff sim signoff/caesura.toml bias_start --corner tt,ss_hot,ss_cold,ff_cold`` and, for the
crossings, ``signoff sim benches/crossings.toml bias_start`` with the six crossings of
``make crossings`` in ``--corner``.

============== ============ ======== ================ ================
Corner         spread_pct   start_ns ibmain, 2 MS/s   ibmain, 200 kS/s
============== ============ ======== ================ ================
tt             1.3          748      9.87 uA          0.991 uA
ss_hot         11.8         950      8.82 uA          0.886 uA
ss_cold        12.1         720      8.79 uA          0.882 uA
ff_cold        11.9         619      11.12 uA         1.119 uA
ss_cold_hv     10.1         727      8.99 uA          0.904 uA
ff_hot_lv      9.3          822      10.87 uA         1.093 uA
ff_hot_hv      11.7         833      11.08 uA         1.117 uA
tt_mim_low     10.2         696      10.97 uA         1.102 uA
tt_mim_high    10.3         802      8.97 uA          0.901 uA
ss_hot_mim_low 8.5          827      10.81 uA         1.085 uA
============== ============ ======== ================ ================

The row bias_spread (at most 15%) is met at the four corners and at every crossing. The speed
ratio stays between 10.04 and 10.08. Start-up takes about twice as long as before (310 to
398 ns) and stays well inside its row. In power-down the supply draws 83 pA at tt and 33 nA at
ff_hot_hv, from a scratch deck with pd held high.

The amplifier was first run with the new bias alone, before the change to the PMOS cascodes'
reference (see the note *Amplifier saturation margins at 125 C and at low speed*). ota_loop
at ff_hot_lv then gave a saturation margin of 0.100 V at 2 MS/s and 0.071 V at 200 kS/s, so
the smaller current did not mend that crossing. The lift of the PMOS cascodes did, and the channel with both changes
gives the following (the README's runs H and I):

=========================================== =========================== ======================
Run                                         Figure                      Result
=========================================== =========================== ======================
ota_loop, four corners                      dc_gain_db                  116.5 dB worst, ss_hot
ota_loop, four corners                      sat_margin_v                0.136 V worst, ss_hot
settle, four corners                        error_x8_pct_fs             0.0046 worst, ss_hot
noise, four corners                         input_noise_uv              100.8 worst, ss_hot
power, tt                                   fast_mw, slow_mw            1.57, 0.204
wake, four corners                          error_pct_fs                0.015 worst, ss_cold
=========================================== =========================== ======================

Every row is met, except the noise stretch, which was already missed. The settling error at
ss_hot grew from 0.00037% FS to 0.0046% FS, because the input pair runs in weak inversion and
the current at ss_hot fell from 11.9 to 8.8 uA. The limit is 0.05% FS.

Attempts
--------

Only one design was drawn. Before it, a copy of the core in a scratch deck was swept at
the corners with the bench's loads. It showed that with the first sizes (the old 4u PMOS and
2u NMOS lengths, eight units in Q2) the outputs rose 5% from 3.0 to 3.6 V at tt, half in the
core and half in the output mirror, which pushed the worst corners to about 14%. Doubling
every mirror length halved that, and 24 units in Q2 made the core less sensitive to the small
offset between na and nb. The share of R2 was then trimmed until ss_hot and ss_cold gave
nearly the same current.

Attempt 1, the design above, gave 1.3% at tt, 11.8% at ss_hot, 12.1% at ss_cold and 11.9% at
ff_cold, and 9.3% and 11.7% at ff_hot_lv and ff_hot_hv. It is kept.

Operating point of the new core
-------------------------------

The core, like the old one, also balances at zero current, and its first start-up worked only
in a transient. In the first whole run with it (the README's run H) ota_loop at ss_cold found the
.op of one case (2 MS/s, x8, p1) only with its second pivot setting, and the operating points
that the .ac runs of that case repeat failed, so the bench gave no value there. The loop and
noise decks now set the core's nodes (ncore and pgate at vdd - 1.1 V, ngate, na and nb at
0.8 V) as a nodeset. Every case then converges at the first attempt, and ota_loop takes 55 to
135 CPU-seconds a corner instead of up to 270 (run I).
