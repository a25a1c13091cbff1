Slow conversions are off after the change of bias at 200 kHz
============================================================

Once the function bench followed the clock and speed order of the control logic, with one
warm-up conversion on the slow bias as before, its first judged 200 kS/s conversion was
0.22 % FS off at tt (x8, 0.9 V). The bench still passed, because the row allows 0.5 % FS.

Cause
-----
Before, the bias fell while the clock still ran at 2 MHz, and five more 2 MHz periods brought
the CMFB to its slow-speed level in small steps (see the note *Slow-speed runs fail at their
first p1*). The clock and speed order of cs_ctrl forbids that, because a user could then read
samples that settled for only two time constants. The bias now falls at a falling clk edge
with the clock at 200 kHz, at the start of a 2.5 us p2. The CMFB control vcmfb still holds its
2 MS/s level (0.756 V at tt), so the NMOS current sources sink more than the slowed amplifier
supplies, and the output common mode falls to 0.14 V in that p2. That conversion is 9 to
22 % FS low (ss_cold to ss_hot, vicm 1.5 V). vcmfb reaches its 200 kS/s level (0.578 V) within
two periods, but the switched-capacitor CMFB brings the output common mode back to vcmo by
only about half of the remaining distance each period (0.51, 0.77, 0.98, 1.09 and 1.15 V at
the next reads at tt), and the differential output follows it:

.. list-table::
   :header-rows: 1

   * - Conversion on the slow bias
     - tt
     - ss_hot
     - ss_cold
   * - 1st
     - -43 mV
     - -64 mV
     - -12 mV
   * - 2nd
     - -4.4 mV
     - -5.5 mV
     - -0.28 mV
   * - 5th
     - -20 uV
     - -110 uV
     - -87 uV
   * - 7th
     - -4 uV
     - -30 uV
     - -24 uV
   * - 9th
     - 0 uV
     - -7.6 uV
     - -3.1 uV

Each value is the read less the level that the output holds from the 13th conversion on
(0.1125 V in, x8, vicm 1.5 V).

Fix
---
The bench drops six conversions on the slow bias before it judges x8 at two levels, so the
first judged one is within 4, 30 and 24 uV of its settled level at tt, ss_hot and ss_cold,
against the row's 0.5 % FS (10 mV). The record now holds eleven 200 kHz periods instead of
three and a half, but it needs no second power-up and no 2 MHz conditioning (see the note
*Second transient of a deck runs without the control logic*). It dropped eight at first,
which put the first judged one within 8 uV; two of those periods went to keep CI inside its
CPU budget (see the note *CI over its CPU budget*). For a user, valid covers the same settling, since it rises 16 periods after a
change of speed.
