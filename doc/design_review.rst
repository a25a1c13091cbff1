Design review
=============

The plan of the channel was reviewed against the specification before the circuits were drawn,
and again later from the specification and the plan alone. Each row gives a failing case that
was worked through with numbers, its severity, what was done about it and the test or run that
now covers it. Rows R11 to R14 come from the second reading, which simulated nothing. Row R15 was found
while the benches were built. Rows L1 to L12 come from a review of the first landing, which read
its netlists, benches and measurement code and reran parts of it. Rows D1 to D5 come from a
review of the landing with the amplifier drawn, which ran a whole CI, parts of the channel
at the corners and the bias cell on slow supply ramps. Rows E1 and E10 come from a review of
the complete channel, which reran parts of it. Where a part is not built
yet, the rule is written into that part's description and the case is held in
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
     - Declared fixtures that hold each floating node at DC (first 1 TOhm resistors, now 1 TH
       inductors, see L3), and no figure unless xp, xn and the output common mode sit within
       5 mV and 10 mV of their references.
     - ota_loop and noise benches, which print their operating-point checks.
   * - R3
     - NMOS current sources at gm/Id below 5.3 /V leave triode at 125 C, and fixed cascode
       levels leave the PMOS pair 0.08 V at fast-hot. Boosted gain falls by 20 to 40 dB.
     - Serious
     - NMOS sources at gm/Id of 7 to 10 /V, their drains held near 0.45 V, the pair's drains
       near 1.95 V, every stacked device at least 0.1 V above its saturation voltage.
     - ota_loop, which prints the worst saturation margin of the stacked devices with the
       outputs at 0.7 V and 1.7 V at both speeds, held by the project's row
       ota_saturation_margin (see L12).
   * - R4
     - A planted fault of p1 in place of p1p on S2 moves no row, because S2 still opens first.
     - Serious
     - The circuit fault is S5 driven by p2, which shorts the outputs while amplifying.
     - The fault entry s5_on_p2, aimed at the typical function row (45% FS with it). ota_loop
       shows the collapse too (about -37 dB of DC gain at tt), but some of the faulty circuit's
       operating points do not converge there, which voids a run rather than failing the row.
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
     - clock bench, which measures both leads and both non-overlaps at every corner (rows
       clock_advance and clock_nonoverlap).
   * - R11
     - A wake bench that compares samples 16 to 20 with samples 28 to 32 of the same run passes
       an amplifier that never leaves a wrong stable state after power-down, because both groups
       read about zero.
     - Serious
     - The wake bench powers up from zero charge with pd asserted and judges the conversions
       from the last one read within 16 periods of pd falling to the 20th against a running
       reference, which must itself agree
       with Cs/Cf times the input within the function limit, or the bench fails. The reference
       was a second run at first. Since the bench runs through cs_ctrl, every run starts in
       power-down from the logic's reset and Icarus runs once per ngspice process, so the
       reference is now the two conversions after the judged ones in the same record.
     - wake bench, and the measurement test that feeds it a channel stuck at zero.
   * - R12
     - The clock may be 2 MHz while the bias is still in its slow setting, for example when the
       clock is raised before the fast request is synchronised. Samples marked valid then settle
       for about two time constants and are at least 13% wrong.
     - Serious
     - cs_ctrl carries the rule in its description: clk may run at 2 MHz only while
       speed_fast is high and valid has risen, and to slow down the clock is lowered first.
       valid falls with any speed request.
     - ctrl_sim, which runs both orders, and the function and wake benches through cs_ctrl,
       which keep the order and whose measurements fail on any conversion at 2 MHz with the
       slow bias.
   * - R13
     - A synchronised range request reaches range_x8 after an uncertain number of clk edges, so a
       reader cannot tell which range a sample used, and a reported current can be wrong by a
       factor of 4.
     - Serious
     - cs_ctrl has an output, range_tag, that gives the range used for the sample handed over at
       each falling edge of smp.
     - ctrl_sim, and the function bench, whose range changes go through cs_ctrl and which
       counts the reads whose range_tag differs from the gain that the output shows (row
       function_range_tag).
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
     - First a servo of 1 TOhm fixture sources. It could not hold against leakage at 125 C
       and was replaced by the inductor fixtures of L3. The checks themselves are unchanged.
     - ota_loop and noise benches, which print the checks.
   * - L1
     - The input pair's 0.5 um gate puts the offset rows out of reach. The kit's 3 nm sigma of
       length moves the pair's Vsg by about 1.1 mV per device, so the channel gave 2.63 mV (x8)
       and 3.84 mV (x2) against 1.5 mV.
     - Serious
     - Input pair 500/1.25 um, tail 264 uA. NMOS current sources 270/5 um on a fixed gate in
       parallel with 90/5 um on vcmfb. Each input transistor is shown and extracted as the ten
       5-finger units it is drawn as, so each unit takes its own length draw. The breakdown by
       device group is in the note on the amplifier's offset.
     - offset bench, 30 samples, both ranges and both speeds.
   * - L2
     - S5 (about 590 ohm) stores gm Vos R(S5), about 0.85 Vos, on Cf in p1, and the amplifier's
       p1 noise with it.
     - Serious
     - S5 is 24 um NMOS and 24 um PMOS, about 95 ohm, so gm R(S5) is about 0.14. The noise
       estimate adds the p1 share that S5 stores on Cf.
     - offset bench, and the p1_uv share of the noise bench.
   * - L3
     - ota_loop and noise lose their operating point in x2 and at three corners, because
       leakage overrides the 1 TOhm fixtures.
     - Serious
     - 1 TH inductors hold xp and xn at vcmi, bp and bn at the input common mode and the range
       latch at its state, and a controlled source closes the output common mode onto vcmfb
       through another inductor. One .op serves every case and the servo is gone. ota_loop
       instantiates the ota cell and breaks the CMFB and boost loops on its own nets, so it
       reads the extracted netlist too.
     - ota_loop and noise at every corner, x8 and x2, both speeds, p1 and p2.
   * - L4
     - About one transient in ten stops with "timestep too small" in the power-up ramp, so a
       corner is left open.
     - Serious
     - One shared include, ``benches/powerup.spice``, holds the step at 1 ns through the ramp
       with a breakpoint source. The tolerances are unchanged. The merged offset record keeps
       the 10 ns maximum step of the 2 MS/s runs.
     - every transient bench at every corner and every offset sample.
   * - L5
     - The loop checks cannot see a wrong sign, and outp - outn is not bounded.
     - Serious
     - A margin is printed only where the loop gain's sign at 10 Hz shows negative feedback,
       and the operating-point check bounds outp - outn within 10 mV.
     - ota_loop.
   * - L6
     - The boot switch's devices see about 4.9 V gate to bulk, drain to bulk and well to
       substrate at ff_cold, and the check looked only at gate-source, gate-drain and
       drain-source.
     - Serious
     - Every terminal pair of both switches is checked against the kit's ratings, with gate to
       bulk counted only where no channel shields the oxide. The switch boots from one
       threshold below vdd. Its control levels (ctl, the gate of Mcasc and Mpull, the drive of
       Mprebot) now stay one threshold below vdd too, so the clock generator's edge kicks and
       ctl's own fall no longer push a pair past the rail at turn-on.
     - boot_stress bench at both ends of the input common mode, row boot_switch_stress.
   * - L7
     - The wake bench judged from 16.25 periods after pd falls.
     - Minor
     - The bench judges from the last conversion that the converter reads within 16 periods of
       pd falling.
     - wake bench, and the measurement test of that conversion's choice.
   * - L8
     - The noise band starts at 1 kHz, and the p1 term of L2 is missing.
     - Minor
     - .noise runs from 1 Hz to 1 GHz in the p2 and p1 states, the p1 share is added, each share
       is printed, and kT/C uses the summing-node capacitance measured at the sampling instant.
     - noise bench (kt_c_uv, amp_uv, p1_uv, input_noise_uv).
   * - L9
     - bias_start loads each output with one small diode, while ibmain drives about 0.7 pF.
     - Minor
     - Every bias output drives copies of its real consumers with their sizes.
     - bias_start bench.
   * - L10
     - The x2 feedback path through NMOS-only T-switches is unmeasured, and x2 has no phase
       margin figure.
     - Minor
     - Complementary T-switches changed the x2 unity gain by under 0.5% at ss_cold and ff_cold
       in a block simulation, so they stay NMOS-only.
     - ota_loop, which prints the x2 margins at every corner and both speeds.
   * - L11
     - ``make test`` fails on a fresh machine with "No module named pytest".
     - Minor
     - ``make test`` and ``make signoff`` install the Python packages they use.
     - ``.ci/run`` in a fresh clone with an empty HOME.
   * - L12
     - NMOS cascodes keep 0.069 to 0.083 V over saturation at 125 C and the current sources
       0.053 V at 200 kS/s, the advanced phases lead by 0.86 ns at ff_cold, and the bias
       currents spread 8.1 to 11.9 uA.
     - Minor
     - The NMOS boost holds the current-source drains at a third of vcmo from a poly divider,
       and the PMOS boost lifts the PMOS cascodes' sources 50 to 90 mV above the pair's
       replica. The clock delays are rppd again, sized for the advance and the non-overlap.
       The bias core puts a vbe and a difference of vbe over rppd, so its current goes as 1/R
       and is nearly flat in temperature.
     - Rows of the project's own: ota_saturation_margin, clock_advance, clock_nonoverlap and
       bias_spread, and the crossings.
   * - D1
     - With pd low and vdd ramped in 20 us or 200 us, the bias core stays at 0.01 to 4 uA in
       many mismatch samples at tt and ss_cold, because the old start-up fired once, early in
       the ramp, and only pd re-armed it.
     - Serious
     - The start-up copies the core current into a sense resistor and draws current from pgate
       while it is below 0.3 to 0.5 of nominal, until it passes 0.6 to 0.9 of it, so it also
       re-arms after a supply dip. At the nominal current it is off and the outputs do not move.
     - bias_ramp bench (20 us and 200 us ramps and a dip to 1 V), rows bias_ramp (30 samples at
       tt and ss_cold) and bias_ramp_corners, the fault bias_injector_off, and the note *Bias
       core stalls on a slow supply ramp*.
   * - D2
     - thd at ff_cold with vicm 1.5 V stops at 21.75 us, at a rising clock edge, with "timestep
       too small" on vddd#branch. The 1.2 V rail's only load is the level shifters' input
       inverters, so at rest its ideal source carries 15 fA, an unknown that the solver must
       hold to abstol through each edge.
     - Serious
     - The shared power-up include feeds the 1.2 V rail through 10 ohm with 50 pF of
       decoupling, as the references are fed. No tolerance changed.
     - Every transient bench (function, settle, thd, offset with four samples, wake, power) run
       once at the four corners, in the document *Crossings*, and the note *Transient stops at a
       clock edge at ff_cold*.
   * - D3
     - Under the single-sided shunt drive one boot switch carries the whole swing, and THD at
       3.0 V is -69.1 dBc at ss_hot and -72.5 dBc at ss_cold with HD2 on top. The body effect
       of Msw dominates: its threshold rises with the input at a fixed Vgs.
     - Minor
     - Msw is 32 um with a 2.4 pF boot capacitor, which gains 3.5 to 5 dB at every corner
       (-72.4 to -72.8 dBc at ss_hot and -76.2 to -76.6 dBc at ss_cold in the four-corner run
       of the document *Crossings*). The aim of -75 dBc at ss_hot is missed,
       because part of the HD2 comes from outside the switch and HD3 sits at -79 dBc there.
     - thd at the four corners in the document *Crossings*, the note *Second harmonic of the
       single-sided input at 3.0 V*, and ``signoff/pending``.
   * - D4
     - The summing node measures 4.75 pF at the sampling instant (Cp 1.77 pF against the plan's
       0.9 pF) because the input pair grew for offset, so kT/C is 86 of the 100.8 uV at ss_hot.
     - Minor
     - The noise budget uses the measured capacitance. The unit capacitor is the lever for the
       stretch row of 100 uV, which stays missed and gates nothing.
     - noise bench (kt_c_uv), and the row noise_x8_stretch in ``signoff/pending``.
   * - D5
     - The finger merge keyed on total width, so two parallel devices of different finger width
       would become one device with an averaged finger.
     - Minor
     - The merge key holds the finger width. The extracted amplifier merges exactly as before
       (132 devices from 413).
     - The test of two parallel devices of different finger width in the finger merge's tests.
   * - E1
     - The model's injection was the zero-input output of the record it is compared with.
     - Serious
     - Taken from a zero-input channel run of its own.
     - The bench's test of a moved record, and run U.
   * - E10
     - Two planted faults that rebuild the layout at once can delete each other's PCell
       module in the shared temporary folder. A slow hour of the host nearly doubles the CI's
       CPU time.
     - Serious
     - Every layout and extraction step has its own TMPDIR. CI prints a probe deck's time and
       its own CPU time scaled to a 40 s probe, whose budget of 150 minutes is still missed.
     - The note *Layout builds that delete each other's PCell module*, and the row ci_cpu_budget
       in ``signoff/pending``.
