Crossings
=========

The sign-off corners are tt, ss_hot, ss_cold and ff_cold. The specification's ranges also
allow combinations that those four do not cover, so each block's shortest bench was run once at
six crossings, outside CI. You repeat the run with ``make crossings``, which writes every
result, failures too, to ``build/crossings/``. The corners are defined in
``benches/crossings.toml``.

============== ======= ====== ====== =========== =========================================
Crossing       Process Supply Temp   Passives    Why
============== ======= ====== ====== =========== =========================================
ss_cold_hv     ss      3.6 V  -40 C  wcs         slow and cold at the high supply
ff_hot_lv      ff      3.0 V  125 C  bcs         fast and hot at the low supply
ff_hot_hv      ff      3.6 V  125 C  bcs         fast and hot at the high supply
tt_mim_low     tt      3.3 V  27 C   bcs (0.9x)  passives against typical transistors
tt_mim_high    tt      3.3 V  27 C   wcs (1.1x)  passives against typical transistors
ss_hot_mim_low ss      3.0 V  125 C  bcs (0.9x)  the worst case of sampled kT/C
============== ======= ====== ====== =========== =========================================

Results
-------

The figures come from ``signoff sim benches/crossings.toml`` on 2026-12-22, after the changes
to the bias core, the PMOS cascodes' reference and the boot switch. ota_loop, noise and
bias_start ran on commit 7dd3cbb, settle and clock on commit e0bcfcd, and boot_stress at both
ends of the input common mode, with the exact maximum of its testbench, on commit 79d99e9.
bias_start and bias_ramp ran again on commit f8aabc7, with the bias start-up that re-arms.
The boot switch change does not touch the first three benches. The amplifier is its extracted
layout, and every other block is its schematic. The rows named are the channel's rows, and
the row limits are the specification's or the project's own.

=========== ========================= ========================== ===============================
Bench       Figure                    Worst, where               Row
=========== ========================= ========================== ===============================
settle      error_x8_pct_fs           0.00096 at ss_hot_mim_low  met (0.05)
settle      error_x2_pct_fs           0.000090 at ss_hot_mim_low met (0.05)
ota_loop    dc_gain_db                114.2 at ff_hot_hv         met (90)
ota_loop    pm_deg                    85.0 at ss_hot_mim_low     met (60)
ota_loop    cm_pm_deg                 85.9 at ss_cold_hv         met (45)
ota_loop    boost_pm_deg              57.6 at ss_cold_hv         met (45)
ota_loop    sat_margin_v              0.124 at ff_hot_lv         met (0.1)
noise       input_noise_uv (estimate) 114.7 at ff_hot_lv         met (120), stretch (100) missed
bias_start  start_ns                  850 at ff_hot_hv           met (2000)
bias_start  spread_pct                11.7 at ff_hot_hv          met (15)
bias_ramp   ramp_start_us             0 at every crossing        met (2)
clock       lead_ns                   1.45 at tt_mim_low         met (1 to 3)
clock       overlap_ns                2.71 at tt_mim_low         met (2 to 5)
boot_stress overstress_v              0 at four crossings        met (0)
=========== ========================= ========================== ===============================

Transient benches at the four corners
-------------------------------------

CI runs the long channel transients only where their rows are set, so thd and power run at tt
alone. Every transient bench was therefore run once at each of the four sign-off corners,
outside CI, with ``signoff sim -j 8 signoff/caesura.toml function settle thd offset wake power
boot_stress clock --corner tt,ss_hot,ss_cold,ff_cold --samples 4`` on commit d603e98 (the bias
start-up that re-arms, the 32 um boot switch and the 1.2 V rail behind its decoupling). That
command also gave function and settle mismatch samples, and the run was stopped while settle's
samples ran, after every run below had finished. thd, wake and power got no samples. Every run
listed completed, with no "timestep too small".

========== =========================== ========= ========= ========= =========
Bench      Figure                      tt        ss_hot    ss_cold   ff_cold
========== =========================== ========= ========= ========= =========
function   error_pct_fs, vicm 0.5 V    0.0191    0.0100    0.0173    0.0233
function   error_pct_fs, vicm 1.5 V    0.0203    0.0125    0.0160    0.0249
settle     error_x8_pct_fs             0.000020  0.0046    0.00011   0.0000087
settle     error_x2_pct_fs             0.0000060 0.000029  0.00014   0.0000032
thd        thd_dbc, vicm 0.5 V         -84.3     -72.8     -76.6     -95.2
thd        thd_dbc, vicm 1.5 V         -84.1     -72.4     -76.2     -95.8
offset     largest of 4 samples, x2    1.35 mV   1.29 mV   1.30 mV   1.43 mV
wake       error_pct_fs                0.00084   0.0053    0.015     0.00027
power      fast_mw                     1.59      1.29      1.28      1.97
power      slow_mw                     0.229     0.184     0.184     0.286
boot_stress overstress_v, both vicm    0         -0.3      -0.3      0
clock      overlap_ns                  3.20      4.16      3.71      2.52
========== =========================== ========= ========= ========= =========

The 16 function runs with mismatch gave 0.18 to 0.52 % FS, because the function row compares
each sample with the ideal gain and a mismatch sample adds its offset. The offset rows judge
that offset on its own. The function row itself has no samples.

Before the 1.2 V rail went behind its decoupling, thd at ff_cold with vicm 1.5 V stopped at
21.75 us (see the note *Transient stops at a clock edge at ff_cold*). THD at ss_hot and ss_cold
is lower than at tt because of the body effect of the boot switch at 3.0 V (see the note
*Second harmonic of the single-sided input at 3.0 V*). The specification sets THD at tt only.

What changed since the first run
--------------------------------

The first run of the crossings, before these changes, missed three rows. Each was mended
in the design and the crossings were run again.

Saturation margin at ff_hot_lv
    The PMOS cascodes kept 0.079 V at a 1.7 V output, 200 kS/s. Their reference now lifts
    their sources 50 to 90 mV above the pair's replica, which gives 0.124 V (see the note
    *Amplifier saturation margins at 125 C and at low speed*).

Bias spread
    The constant-gm core followed the rppd corner as 1/R squared, up to 63% fast and hot with
    the low passives. The new core goes as 1/R and gives 8.5 to 11.7% at every crossing (see
    the note *Bias current spread over corners*).

Boot switch stress
    0.067 V over the rating at ss_cold_hv, from the clock's edge kicks at turn-on. The
    switch's control levels now stay one threshold below vdd, and the figure is 0 at every
    crossing.

Noise
    The estimate rises to 114.3 to 114.7 uV where 125 C meets the low capacitor corner, against
    120 uV. The sampled kT/C is about 100 uV of it, so a larger unit capacitor is the lever if
    the margin must grow.
