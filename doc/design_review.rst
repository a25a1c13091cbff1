Design review
=============

The plan of the channel was reviewed against the specification before the circuits were drawn,
and again later from the specification and the plan alone. Each row gives a failing case that
was worked through with numbers, its severity, what was done about it and the test or run that
now covers it. Rows R11 to R14 come from the second reading, which simulated nothing. Row R15 was found
while the benches were built. Where a
part is not built yet, the rule is written into that part's description and the case is held in
``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 36 9 31 18

   * - Row
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - R1
     - A range change on the rising clock edge races the converter's sampling edge. From x8 to
       x2 at 0.95 FS, the parked 3-unit section joins the output a little before p2p falls and
       charge sharing drops the held sample by about 13% FS.
     - Serious
     - x8 and x8b pass a latch in cap_array that is transparent only while p1 is high, so the
       T-switches move after p2 has ended.
     - function bench, which toggles the range on the rising clock edge every four conversions
       and judges the samples on both sides of each change.
   * - R2
     - In the p2 state the summing nodes, the shorted bottom plates and the CMFB control node
       see only capacitors and open switches, so .op leaves them at leakage levels and the
       common-mode loop open at DC. Gain, margins and noise then describe a mis-biased circuit.
     - Serious
     - Declared 1 TOhm fixtures to vcmi and to the input common mode, a 1 TOhm and DC source
       from each output to the CMFB control node, and no figure unless xp, xn and the output
       common mode sit within 5 mV and 10 mV of their references.
     - ota_loop and noise benches, which print their operating-point checks.
   * - R3
     - NMOS current sources at gm/Id below 5.3 /V leave triode at 125 C, and fixed cascode
       levels leave the PMOS pair 0.08 V at fast-hot. Boosted gain falls by 20 to 40 dB.
     - Serious
     - NMOS sources at gm/Id of 7 to 10 /V, their drains held near 0.45 V, the pair's drains
       near 1.95 V, every stacked device at least 0.1 V above its saturation voltage.
     - ota_loop, which prints each device's saturation margin (so far only from operating points
       that miss their check, so the margin is listed open).
   * - R4
     - A planted fault of p1 in place of p1p on S2 moves no row, because S2 still opens first.
     - Serious
     - The circuit fault is S5 driven by p2, which shorts the outputs while amplifying.
     - A fault entry aimed at ota_loop, not built yet (listed in pending).
   * - R5
     - The CPU budget was 3.5 times low: about 3.2 s of CPU per 2 MS/s conversion.
     - Serious
     - Transients start near the running state, record after warm-up, keep the 200 kS/s parts
       short and set their minutes. Each bench reports its CPU time.
     - The CPU times recorded in the README.
   * - R6
     - Records that start at the operating point include the CMFB and boot capacitors'
       convergence, and one sample 10 mV off spoils a 64-point THD record.
     - Serious
     - Every transient bench drops warm-up conversions (16 for THD, at least 4 elsewhere).
     - thd, settle, function, offset and power benches.
   * - R7
     - Cp was taken as 0.6 pF while 200 um2 of pair gate alone is 1.0 pF of oxide.
     - Minor
     - Budgets use 0.9 pF (beta 0.083 in x8, kT/C 78 to 88 uV). A 350 fF unit is the lever
       for the 100 uV stretch row.
     - noise bench.
   * - R8
     - At 200 kS/s the current sources' share of offset rises to 0.52 mV, leaving a thin margin
       in x2.
     - Minor
     - Current-source sizing of R3, and offset rows at both speeds.
     - offset bench, both speeds and both ranges.
   * - R9
     - The x2 closed-loop bandwidth was given as 7.5 MHz, while the x8-sized amplifier reaches
       18 to 21 MHz there.
     - Minor
     - The auxiliaries' unity-gain frequencies must exceed 21 MHz and 3.6 MHz, and phase margin
       is judged in x2 at ff_cold.
     - ota_loop in both ranges and both speeds.
   * - R10
     - If both edges of p1p lead p1, p1p can overlap p2 by up to 1 ns.
     - Minor
     - Only the falling edges of p1p and p2p lead.
     - clkgen's block simulation at ss_hot and ff_cold (a scratch deck, not a committed bench).
   * - R11
     - A wake bench that compares samples 16 to 20 with samples 28 to 32 of the same run passes
       an amplifier that never leaves a wrong stable state after power-down, because both groups
       read about zero.
     - Serious
     - The wake bench powers up from zero charge with pd asserted, then judges samples 16 to 20
       against a second run of a channel that is already running. That reference must itself
       agree with Cs/Cf times the input within the function limit, or the bench fails.
     - wake bench, and the measurement test that feeds it a channel stuck at zero.
   * - R12
     - The clock may be 2 MHz while the bias is still in its slow setting, for example when the
       clock is raised before the fast request is synchronised. Samples marked valid then settle
       for about two time constants and are at least 13% wrong.
     - Serious
     - cs_ctrl is not built. Its description carries the rule: clk may run at 2 MHz only while
       speed_fast is high and valid has risen, and to slow down the clock is lowered first.
       valid falls with any speed request.
     - Pending: cs_ctrl and its ctrl_sim bench.
   * - R13
     - A synchronised range request reaches range_x8 after an uncertain number of clk edges, so a
       reader cannot tell which range a sample used, and a reported current can be wrong by a
       factor of 4.
     - Serious
     - cs_ctrl is not built. Its description carries an output that gives the range used for the
       sample handed over at each falling edge of smp.
     - Pending: cs_ctrl, ctrl_sim and the function bench's range changes.
   * - R14
     - The common-mode loop was judged only in p2. In p1 the converter's 1 pF is disconnected and
       the outputs are shorted, so the loop's unity-gain frequency rises by up to 2.4 times and a
       loop with 45 degrees in p2 keeps about 30 in p1.
     - Serious
     - ota_loop breaks the common-mode and boost loops in the p1 state too (S2 and S5 closed,
       sampler open) and reports the worse margin of the two states.
     - ota_loop bench.
   * - R15
     - The 1 TOhm fixtures of R2 meet leakage of about 10 fA at 27 C and 1 pA at 125 C on the
       summing nodes and vcmfb, so the operating point sits 10 mV to 1 V from vcmi and the 5 mV
       check can never hold. A lower resistance would put the fixture's pole above 0.1 Hz.
     - Serious
     - Each fixture keeps 1 TOhm in series with its own DC source, which the deck moves after
       each .op until the node sits at its level, as the p1 reset of the summing nodes and the
       refresh of the CMFB charge do in operation. The checks themselves are unchanged.
     - ota_loop and noise benches, which print the servoed source values and the checks.
