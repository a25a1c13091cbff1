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

The figures come from two runs of ``signoff sim benches/crossings.toml`` on 2026-12-22, one
with bias_start, clock, boot_stress and settle, one with ota_loop and noise. The amplifier is
its extracted layout with merged fingers, and every other block is its schematic. The rows
named are the channel's rows, and the row limits are the specification's or the project's own.

=========== ========================= ========================== ===============================
Bench       Figure                    Worst, where               Row
=========== ========================= ========================== ===============================
settle      error_x8_pct_fs           0.00023 at ss_hot_mim_low  met (0.05)
settle      error_x2_pct_fs           0.000068 at ss_hot_mim_low met (0.05)
ota_loop    dc_gain_db                116.8 at ff_hot_hv         met (90)
ota_loop    pm_deg                    84.6 at ss_hot_mim_low     met (60)
ota_loop    cm_pm_deg                 85.9 at ss_cold_hv         met (45)
ota_loop    boost_pm_deg              57.7 at ss_cold_hv         met (45)
ota_loop    sat_margin_v              0.079 at ff_hot_lv         missed (0.1)
noise       input_noise_uv (estimate) 116.7 at ff_hot_lv         met (120), stretch (100) missed
bias_start  start_ns                  404 at ss_cold_hv          met (2000)
bias_start  spread_pct                63.0 at ff_hot_hv          missed (15)
clock       lead_ns                   1.45 at tt_mim_low         met (1 to 3)
clock       overlap_ns                2.70 at tt_mim_low         met (2 to 5)
boot_stress overstress_v              0.067 at ss_cold_hv        missed (0)
=========== ========================= ========================== ===============================

What the misses mean
--------------------

Saturation margin at ff_hot_lv
    Fast and hot at 3.0 V, the worst stacked device keeps 0.079 V (2 MS/s) to 0.098 V
    (200 kS/s) over its saturation voltage, against the 0.1 V that the project holds at the
    sign-off corners. The DC gain there is still 118.6 dB, so no row of the specification
    moves. It is not mended and is listed in ``signoff/pending``.

Bias spread
    The spread follows the rppd corner: 29% with the low passives at tt, 3% with the high
    ones, and 57 to 63% fast and hot with the low passives. Settling, margins, noise and
    start-up meet their rows at every crossing with it. It is the same open item as at the
    sign-off corners.

Boot switch stress
    The same 30 to 50 mV dip below ground at turn-off as at tt and ff_cold, 0.067 V over the
    rating at ss_cold_hv. It is the same open item as at the sign-off corners.

Noise
    The estimate rises to 116.4 to 116.7 uV where 125 C meets the low capacitor corner, against
    120 uV. The sampled kT/C is 100 to 101 uV of it, so a larger unit capacitor is the lever if
    the margin must grow.
