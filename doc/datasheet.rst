Caesura-Shunt datasheet
=======================

Caesura-Shunt is a fully differential switched-capacitor current-sense channel on the IHP
SG13G2 3.3 V devices. It samples the voltage across your external shunt through bootstrapped
bottom-plate switches, amplifies it by 2 or 8 with a gain-boosted telescopic amplifier, and
hands a settled 2 Vpp differential output to your 10-bit converter at 2 MS/s or, with its bias
ten times lower, at 200 kS/s. The control logic cs_ctrl takes your enable, range and speed
requests, synchronises them to the sample clock, and tells you for every sample whether it is
good and which range it used.

Features
--------

* Gains of 8 and 2, set by the feedback capacitor alone, so the input sees the same sampling
  network in both ranges.
* Input common mode from 0.5 to 1.5 V. The sampled bottom plates are shorted while the channel
  amplifies, so the input common mode never reaches the amplifier.
* 2 MS/s at 1.60 mW and 200 kS/s at 0.229 mW (typical).
* 92.5 uV rms input-referred noise in the x8 range at 2 MS/s (typical, estimate), and 0.63 to
  0.92 mV input offset sigma before trim.
* Output within 0.1 % of full scale 16 clock periods after power-down ends.
* A range change takes effect at a sample boundary, and each sample carries its range tag.
* Amplifier drawn in common centroid, 92.4 um by 463.5 um.

Block diagram
-------------

::

                           shunt               vcmi                   vcmo
                             |                   | S2 (p1p)             |
     inp --[boot_switch p1]--+--bp--[Cs 8Cu]-----+-- xp --+-------------+----+
                             |                            |  ota             |-- outp --> converter
                     S3 (p2) shorts bp, bn                |  gain-boosted    |-- outn --> (samples on smp)
                             |                            |  SC CMFB         |
     inn --[boot_switch p1]--+--bn--[Cs 8Cu]-----+-- xn --+------------------+
                                                 +--[Cf: 1Cu in x8, 4Cu in x2]-- out (each side)
                                                    S5 shorts outp and outn in p1

     en, range_req, fast_req, rst_n --> cs_ctrl --> pd, range_x8, speed_fast
                                                     --> lvlshift --> bias, clkgen, cap_array
     clk ------------------------------> cs_ctrl --> valid, range_tag
     clk --> lvlshift --> clkgen --> p1, p1p, p2, p2p (smp)

The unit capacitor Cu is 300 fF of cap_cmim, so Cs is 2.4 pF per side and Cf is 0.3 pF (x8) or
1.2 pF (x2). In x8 the 3-unit section of Cf is parked at vcmi and vcmo and loads neither the
summing node nor the output.

Pins
----

The top level with the logic is the cell ``caesura``. Logic-level pins are on vddd and every
other pin is on vdd.

.. list-table::
   :header-rows: 1
   :widths: 16 10 10 64

   * - Pin
     - Direction
     - Level
     - Function
   * - inp, inn
     - in
     - analog
     - Kelvin connections to the shunt, common mode 0.5 to 1.5 V
   * - outp, outn
     - out
     - analog
     - 2 Vpp differential full scale about vcmo, to the converter
   * - vcmi
     - in
     - analog
     - Amplifier input common mode, 1.6 V from a reference buffer
   * - vcmo
     - in
     - analog
     - Output common mode, 1.2 V from a reference buffer
   * - clk
     - in
     - vddd
     - Sample clock, 2 MHz or 200 kHz, 50 % duty. High is p1 (sample), low is p2 (amplify)
   * - rst_n
     - in
     - vddd
     - Asynchronous reset of cs_ctrl, active low. Reset powers the channel down
   * - en
     - in
     - vddd
     - Enable request, asynchronous to clk. Low requests power-down
   * - range_req
     - in
     - vddd
     - Range request, asynchronous to clk. 1 requests x8, 0 requests x2
   * - fast_req
     - in
     - vddd
     - Speed request, asynchronous to clk. 1 requests the 2 MS/s bias, 0 the 200 kS/s bias
   * - smp
     - out
     - vdd
     - The converter's sampling strobe (p2p). Your converter samples at its falling edge
   * - valid
     - out
     - vddd
     - High when the sample handed over at the falling edge of smp is good
   * - range_tag
     - out
     - vddd
     - Range of the sample handed over at the falling edge of smp (1 for x8)
   * - vdd
     - supply
     -
     - 3.3 V analog supply
   * - vddd
     - supply
     -
     - 1.2 V logic supply, also the input level of the level shifters
   * - vss
     - supply
     -
     - Common ground

The channel without the logic is the cell ``channel``. It has the pins pd (power-down, active
high), range_x8 and speed_fast in place of rst_n, en, range_req, fast_req, valid and
range_tag, all on vddd. You use it when your own logic drives the channel.

The function and wake testbenches simulate ``caesura`` at transistor level, with cs_ctrl
running in Icarus Verilog under ngspice's d_cosim, so the logic acts during the run. Every
other channel figure comes from ``channel`` with pd, range_x8 and speed_fast driven by the
testbench, and cs_ctrl is also verified on its own (see `Control logic`_).

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 24

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
   * - Analog supply vdd
     - 3.0
     - 3.3
     - 3.6
     - V
   * - Logic supply vddd
     - 1.08
     - 1.2
     - 1.32
     - V
   * - Junction temperature
     - -40
     - 27
     - 125
     - C
   * - Input common mode (inp, inn)
     - 0.5
     -
     - 1.5
     - V
   * - Differential input, x8 full scale
     - -125
     -
     - 125
     - mV
   * - Differential input, x2 full scale
     - -500
     -
     - 500
     - mV
   * - vcmi
     -
     - 1.6
     -
     - V
   * - vcmo
     -
     - 1.2
     -
     - V
   * - Output, each side
     - 0.7
     -
     - 1.7
     - V
   * - Clock frequency, 2 MS/s
     -
     - 2
     -
     - MHz
   * - Clock frequency, 200 kS/s
     -
     - 200
     -
     - kHz
   * - Clock duty cycle
     -
     - 50
     -
     - % of the period

The corners are tt (3.3 V, 1.2 V, 27 C), ss_hot (3.0 V, 1.08 V, 125 C), ss_cold (3.0 V,
1.08 V, -40 C) and ff_cold (3.6 V, 1.32 V, -40 C), with the resistor and capacitor corners of
the PDK that go with the process corner. vcmi and vcmo were simulated at 1.6 V and 1.2 V only. The
testbenches drive clk and every logic input with 1 ns edges through 200 ohm.

Electrical characteristics
--------------------------

The figures come from runs of the sign-off command on this design. Run P is the CI run
on commit e75fb02, with the function and wake testbenches through the control logic, the
offset testbench with one 200 kS/s conversion a range, and the model bench. Run Q, a CI run
on commit ea7e83c, with the shorter offset and function records of this tree, gave the same
figures to the digits printed here, and run T, the last CI run, on commit 28b784d, with the
offset testbench at a relative tolerance of 2e-4, gave every figure within 0.01 % of run Q's. Run N is the CI run
before those changes, on commit f17d89c, and gave the same figures as run P for every row whose
testbench did not change. Run M the four-corner run of the transient testbenches in the document
*Crossings* (section *Transient benches at the four corners*) on commit d603e98, whose
circuits are the same as those of f17d89c. Typ is the figure at tt. Min and Max are the extremes
over the four corners, and over both ranges, both speeds and both input common modes where the
testbench runs them. The limit is the specification's, except where the row says it is the
project's own.

The Source column names what was simulated:

* *layout + schematic*: the channel with the amplifier as its extracted layout (capacitance
  only, fingers merged, the input pair in its drawn units) and every other block as its
  schematic with estimated wire loads. The sign-off command reports these rows as "on the
  schematic", because blocks other than the amplifier are schematics.
* *layout + schematic + logic*: the same, with cs_ctrl running in Icarus Verilog under d_cosim.
* *schematic*: schematics only.

The rows marked *model* come from the real-number model, whose parameters come from block
simulations and a zero-input run of the channel at the same corner (see `Real-number model`_).

.. list-table::
   :header-rows: 1
   :widths: 24 18 8 10 8 11 7 14

   * - Parameter
     - Conditions
     - Min
     - Typ
     - Max
     - Limit
     - Run
     - Source
   * - Output error against 8 or 2 times the input (% FS)
     - x8 and x2 at 2 MS/s, x8 at 200 kS/s, range changed through the logic, vicm 0.5 and
       1.5 V
     - 0.0157
     - 0.0191 to 0.0203
     - 0.0249
     - at most 0.5
     - P
     - layout + schematic + logic
   * - Settling error, x8 (% FS)
     - 2 MS/s, 0.95 FS step, against a tenfold amplify phase
     - 0.0000087
     - 0.000020
     - 0.0046
     - at most 0.05
     - N
     - layout + schematic
   * - Settling error, x2 (% FS)
     - As above
     - 0.0000032
     - 0.0000060
     - 0.00014
     - at most 0.05
     - N
     - layout + schematic
   * - Amplifier DC gain (dB)
     - p2, both ranges and speeds
     - 116.5
     - 144.0 to 146.7
     - 148.1
     - at least 90
     - N
     - layout + schematic
   * - Differential loop phase margin (deg)
     - p2, both ranges and speeds
     - 85.4
     - 86.2 to 90.0
     - 91.1
     - at least 60
     - N
     - layout + schematic
   * - Loop unity-gain frequency, x8 (MHz)
     - p2, 2 MS/s and 200 kS/s bias
     - 6.19 and 1.23
     - 8.06 and 1.75
     - 9.80 and 2.32
     -
     - N
     - layout + schematic
   * - Loop unity-gain frequency, x2 (MHz)
     - p2, 2 MS/s and 200 kS/s bias
     - 14.5 and 2.86
     - 19.4 and 4.17
     - 24.3 and 5.68
     -
     - N
     - layout + schematic
   * - Common-mode loop phase margin (deg)
     - p1 and p2, both ranges and speeds
     - 85.9
     - 86.0 to 89.6
     - 90.6
     - at least 45
     - N
     - layout + schematic
   * - Gain-boost loop phase margin (deg)
     - Both auxiliaries, p1 and p2
     - 56.6
     - 60.1 to 75.2
     - 76.2
     - at least 45
     - N
     - layout + schematic
   * - Input-referred noise, x8 (uV rms)
     - 2 MS/s, estimate (see below)
     - 76.9
     - 92.5
     - 100.8
     - at most 120
     - N
     - layout + schematic
   * - THD, x2 (dBc)
     - 2 MS/s, 1.8 Vpp differential output, vicm 0.5 and 1.5 V (other corners below)
     -
     - -84.3 and -84.1
     -
     - at most -66 (tt)
     - N
     - layout + schematic
   * - Input offset sigma, x8, 2 MS/s (mV)
     - 30 mismatch samples
     -
     - 0.76
     -
     - at most 1.5
     - N
     - layout + schematic
   * - Input offset sigma, x2, 2 MS/s (mV)
     - 30 mismatch samples
     -
     - 0.92
     -
     - at most 1.5
     - N
     - layout + schematic
   * - Input offset sigma, x8, 200 kS/s (mV)
     - 30 mismatch samples
     -
     - 0.63
     -
     - at most 1.5
     - P
     - layout + schematic
   * - Input offset sigma, x2, 200 kS/s (mV)
     - 30 mismatch samples
     -
     - 0.78
     -
     - at most 1.5
     - P
     - layout + schematic
   * - Output error 16 periods after power-down ends (% FS)
     - x8, 2 MS/s, 0.9 FS input, wake through the logic, against the same record's
       conversions 21 and 22
     - 0.000011
     - 0.000018
     - 0.00012
     - at most 0.1
     - P
     - layout + schematic + logic
   * - Bias start-up (ns)
     - From zero and from power-down, both speeds
     - 658
     - 778
     - 931
     - at most 2000
     - N
     - schematic
   * - Bias start-up after a supply ramp or dip (us)
     - 20 us and 200 us ramps, dip to 1 V, pd low, and 30 mismatch samples at tt and ss_cold
     - 0
     - 0
     - 0
     - at most 2
     - N
     - schematic
   * - Supply power, 2 MS/s (mW)
     - Both rails, x8, half scale
     - 1.28
     - 1.60
     - 1.97
     - at most 6 (tt)
     - M, N (Typ)
     - layout + schematic
   * - Supply power, 200 kS/s (mW)
     - As above
     - 0.184
     - 0.229
     - 0.286
     - at most 1 (tt)
     - M, N (Typ)
     - layout + schematic
   * - Non-overlap of p1 and p2 (ns)
     - Both edges, 2 MHz
     - 2.46
     - 3.11 to 3.20
     - 4.16
     - 2 to 5 (project's own)
     - N
     - schematic
   * - Lead of the falling edges of p1p and p2p (ns)
     - Over p1 and p2, 2 MHz
     - 1.28
     - 1.68 to 1.83
     - 2.54
     - 1 to 3 (project's own)
     - N
     - schematic
   * - Saturation margin of the stacked amplifier devices (V)
     - Outputs at 0.7 and 1.7 V, both speeds
     - 0.136
     - 0.167 to 0.183
     - 0.205
     - at least 0.1 (project's own)
     - N
     - layout + schematic
   * - Bias current spread (%)
     - Every bias output against its nominal value
     - 1.3
     - 1.3
     - 12.1
     - at most 15 (project's own)
     - N
     - schematic
   * - Boot switch stress over the PDK's ratings (V)
     - Both switches, x2 full scale, vicm 0.5 and 1.5 V
     - -0.3
     - 0
     - 0
     - at most 0 (project's own)
     - N
     - schematic
   * - Range tag mismatches
     - Reads whose range_tag differs from the gain that the output shows, function testbench
     - 0
     - 0
     - 0
     - 0 (project's own)
     - P
     - layout + schematic + logic
   * - valid delay after a wake (periods)
     - From the fall of pd to the rise of valid
     - 16
     - 16
     - 16
     - exactly 16 (project's own)
     - P
     - layout + schematic + logic

Only the boot switches are held to the PDK's ratings, and at 3.6 V the clock edges take devices
of the range latch in cap_array, of clkgen and of lvlshift past them.

The worst corners are ss_hot for settling in x8, DC gain, noise, saturation margin, the wake
error and bias start-up, ss_cold for settling in x2, the differential phase margin and the bias
spread, and ff_cold for the output error, the gain-boost and common-mode margins, the non-overlap
and the advance of p1p and p2p. The amplifier's own configuration runs the same loop testbench on the extracted
amplifier, with the bias and the capacitor array as schematics, and gives the same differential
phase margins, 85.4 to 91.1 deg, with DRC and LVS clean (run N). The
offset, THD and power rows of the specification are set at tt, so run N runs them at tt alone.
The Min and Max of power come from run M at the other three corners. Run M gave 1.59 mW and
0.229 mW at tt, against 1.60 mW and 0.229 mW in run N.

The noise figure is an estimate. ngspice has no periodic noise analysis, so the testbench
integrates the amplifier's noise from 1 Hz to 1 GHz with .noise in the p2 state, adds the share
of the p1 noise that S5 stores on Cf, and adds the sampled kT/C of the summing node, which
measures 4.56 pF at the sampling instant (tt). At tt the shares are 80.9 uV (kT/C), 44.9 uV
(amplifier in p2) and 2.0 uV (p1 on Cf). The stretch row of the specification, 100 uV rms, is
met at tt, ss_cold and ff_cold and missed at ss_hot with 100.8 uV. It gates nothing. Magic's
extraction counts each gate area once more as poly over substrate, so the amplifier's inputs
carry about 110 to 130 fF more than the layout does, and the noise, offset and settling figures
are slightly pessimistic.

THD over the corners
~~~~~~~~~~~~~~~~~~~~

The specification sets THD at tt only. The other corners come from the note *Second harmonic of
the single-sided input at 3.0 V* (table of THD and HD2 in section *Fix*, runs of commit 8ddc30c,
which has the same boot switch) and from run M. Each is x2 at 2 MS/s with a 1.8 Vpp differential
output, 64 held samples of 29 cycles.

.. list-table::
   :header-rows: 1
   :widths: 16 12 24 24 24

   * - Corner
     - vicm
     - THD, note (dBc)
     - HD2, HD3, note (dBc)
     - THD, run M (dBc)
   * - tt
     - 0.5 V
     - -84.7
     - -89.8, -86.6
     - -84.3
   * - tt
     - 1.5 V
     - -84.6
     - -90.0, -86.6
     - -84.1
   * - ss_hot
     - 0.5 V
     - -72.8
     - -74.0, -79.3
     - -72.8
   * - ss_hot
     - 1.5 V
     - -72.6
     - -73.9, -79.1
     - -72.4
   * - ss_cold
     - 0.5 V
     - -76.6
     - -78.2, -81.6
     - -76.6
   * - ss_cold
     - 1.5 V
     - -76.3
     - -78.0, -81.4
     - -76.2
   * - ff_cold
     - 0.5 V
     - -96.1
     - -101.0, -99.7
     - -95.2
   * - ff_cold
     - 1.5 V
     - -95.9
     - -99.3, -103.4
     - -95.8

At 3.0 V the second harmonic dominates. The testbench's shunt moves inp alone while inn stays at
its common mode, so one boot switch carries the whole swing, and the body effect of its NMOS
raises its on-resistance with the input. The design aim of -75 dBc at ss_hot is missed by 2.2 to
2.6 dB. The same note gives -78.5 dBc at ss_hot with the shunt voltage split about its common
mode, where the third harmonic of about -79 dBc remains.

Timing
------

The diagram below shows one conversion at either speed. It is a text diagram of the rules of the
clock generator and of cs_ctrl (document *Control logic (cs_ctrl)*, section *Timing*), and no
simulation record stands behind it, because no run records p1, p2, valid and range_tag
together. The edge spacing is not to scale.

::

                |<------------------------ 1/fclk ------------------------>|
                      p1, sample n                   p2, amplify n
  clk         ____/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\___________________________/‾‾‾‾‾‾‾
  p1          ________/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\_____________________________/‾‾‾
  p1p         ________/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\______________________________/‾‾‾
  p2          ‾‾‾‾‾‾\______________________________/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\_____
  smp (p2p)   ‾‾‾‾‾\_______________________________/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\______
  range_x8    =====X====== range of sample n ==============================X= n+1
  valid       ========= for read n-1 ==========X====== for read n ================
  range_tag   ========= range of n-1 ==========X====== range of n ================
                   A                           B                           C

A
    A few ns after clk rises, smp falls and your converter takes sample n-1. p2 falls 1 to 3 ns
    after smp, and p1 and p1p rise after the non-overlap of 2 to 5 ns. range_x8 moves here,
    and the range latch in cap_array, transparent while p1 is high, takes it for sample n.
B
    clk falls. p1p falls first and fixes the sampled charge (bottom-plate sampling), p1 opens
    the input switches 1 to 3 ns later, and p2 and smp rise after the non-overlap. cs_ctrl moves
    valid, range_tag, pd and speed_fast here, so they are steady for half a period on either
    side of each read.
C
    smp falls and your converter takes sample n, with valid and range_tag as set at B.

Read valid and range_tag at the falling edge of smp, or anywhere in the half period around it.
smp is a vdd-level signal. The advance and non-overlap figures are the rows of the table above
(run N, clock testbench).

Modes and sequences
-------------------

Start-up and reset
~~~~~~~~~~~~~~~~~~

Hold rst_n low while the supplies come up. Reset sets pd high, the slow bias, x2, and valid and
range_tag low. Keep clk running, because cs_ctrl acts only on clk edges. The bias core has a
start-up that injects whenever its current is below about half of nominal, so it starts
whatever the supply's ramp. The testbenches ramp vdd in 200 ns, 20 us and 200 us and dip it to
1 V with pd low, and the bias started every time, with and without mismatch (rows *Bias
start-up* above).

Power-down and wake
~~~~~~~~~~~~~~~~~~~

Drive en low to power the channel down. pd rises at the third falling edge of clk after en
changes, and valid falls at the same edge. In power-down the clocks p1 and p2 stop, every bias
current is off, and the amplifier and CMFB nodes are pulled to fixed levels.

Drive en high to wake the channel. pd falls at the third falling edge of clk, the bias restarts
through its start-up circuit, the boot capacitors precharge in their first p2 and the CMFB
reconverges. valid rises exactly 16 clk periods after pd falls. At 2 MS/s the last read within
16 periods of pd falling, which valid marks, is within 0.00012 % FS of the channel's settled
output (worst corner, run P), against the specification's 0.1 % FS. At tt the output stays near zero for the first four reads after pd falls, and every
read from the sixth on is within 0.1 % FS (wake plot below), so the first samples after a wake
are wrong by up to half of full scale and valid holds them off.

Speed change
~~~~~~~~~~~~

fast_req reaches speed_fast at the third falling edge of clk after it changes. cs_ctrl treats a
change of speed like a wake: valid falls at that edge and rises again 16 periods later.

The clock frequency and the bias must be changed in this order, because at 2 MHz with the slow
bias an x8 sample settles for only about two time constants and is at least 13 % wrong:

1. To go fast, set fast_req high with clk still at 200 kHz, wait for valid, then raise clk to
   2 MHz.
2. To go slow, lower clk to 200 kHz first, then set fast_req low and wait for valid.

With this order, valid is never high while clk runs at 2 MHz with the slow bias. The order is
given in the document *Control logic (cs_ctrl)*, section *Clock and speed order*, and
is checked there in both directions against the real-number model. The function testbench
goes slow in this order at transistor level, through the logic: it lowers clk to 200 kHz,
requests slow, and judges x8 only after six conversions on the slow bias, because the CMFB
takes that long to reach its slow-speed level (see the note *Slow conversions are off after
the change of bias at 200 kHz*). Going
fast has not been simulated at transistor level. The offset and power testbenches, which drive
``channel`` directly, still lower the bias while the clock runs at 2 MHz for a few periods
before they switch to 200 kHz, as a conditioning step that a user must not copy.

Range change
~~~~~~~~~~~~

range_req reaches range_x8 at the rising edge of clk that follows the second falling edge after
it changes. The range latch in cap_array takes it during the next p1, so every sample uses one
range, and range_tag, set at the following falling edge, gives the range of the sample that you
read at the next falling edge of smp (see `Timing`_). valid is not dropped by a range change.
The function testbench makes its range changes through range_req, judges every sample on
both sides of each change against the ideal gain of the range that the latch held (row
*Output error* above), and counts the reads whose range_tag differs from the gain that the
output shows (row *Range tag mismatches*).

Control logic
~~~~~~~~~~~~~

cs_ctrl is verified in Icarus Verilog against the channel's real-number model and a reset test,
and is placed and routed with the PDK's stock OpenROAD flow. Run N gave 0 testbench failures, 0
unknown outputs after reset, a worst slack of 0.409 ns at the slow corner and 0.142 ns at the
fast corner with a 5 % derate, and no routing violations. The document *Control logic
(cs_ctrl)* gives its rules, its testbench and its implementation.

Offset
------

The input-referred offset is the amplifier's offset multiplied by the charge gain of the
summing node, about 1.9 in x8 and 2.25 in x2, plus the share that S5 stores on Cf in p1. Run N
gave these sigmas over 30 mismatch samples at tt, with the means and the largest samples:

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18

   * - Range and speed
     - Sigma (mV)
     - Mean (mV)
     - Largest (mV)
   * - x8, 2 MS/s
     - 0.76
     - -0.03
     - 1.53
   * - x2, 2 MS/s
     - 0.92
     - -0.03
     - 1.86
   * - x8, 200 kS/s
     - 0.63
     - -0.02
     - 1.28
   * - x2, 200 kS/s
     - 0.78
     - -0.02
     - 1.57

The amplifier's own offset, by device group, comes from DC operating points of the amplifier
schematic over 30 seeds at tt (note *Amplifier offset by device group*, section
*Breakdown*). Each group was drawn alone, so the groups do not add up exactly to the whole.

.. list-table::
   :header-rows: 1
   :widths: 46 18 18

   * - Device group
     - 2 MS/s (mV)
     - 200 kS/s (mV)
   * - Every device
     - 0.50
     - 0.44
   * - Input pair
     - 0.53
     - 0.42
   * - NMOS current sources, fixed part
     - 0.17
     - 0.18
   * - NMOS current sources, CMFB part
     - 0.09
     - 0.10
   * - Cascodes, bias diode and both gain-boost auxiliaries
     - 0.01 or less
     - 0.01 or less

The input pair dominates. It is drawn as ten 5-finger units per side in common centroid, and in
the extracted netlist each unit takes its own mismatch draw. Over 80 seeds the pair in its units
gives 0.37 mV for the amplifier at either speed (same note, section *With the extracted
amplifier*). Only tt was run with 30 samples. Run M ran four mismatch samples at each corner,
whose largest x2 offsets were 1.29 to 1.43 mV (document *Crossings*). Every offset figure is
before trim.

Application notes
-----------------

The figures above hold with the testbench fixtures described here. Other sources, loads and
filters were not simulated.

References vcmi and vcmo
    Both come from the chip's reference buffers, modelled as 10 ohm in series with 50 pF of
    decoupling to ground. vcmi recharges the top plates of Cs through S2 in every p1, and vcmo
    supplies the CMFB refresh and, in x8, the parked section of Cf. Place the decoupling close
    to the pins. The testbenches feed the 1.2 V rail vddd through the same 10 ohm and 50 pF.

Converter load
    Each output drives the converter's sampler, an NMOS switch of 10 um by 0.45 um (two
    fingers) on smp and 1 pF to ground behind it. Your converter must sample at the falling
    edge of smp, which comes 1 to 3 ns before p2 ends, so the charge of the p2 switches never
    reaches its capacitor. The testbenches read the held output as smp passes 90 % of its high
    level. The settling and THD figures assume this load. A larger sampling capacitor slows the
    amplifier and was not simulated.

Shunt and its filter
    The testbenches model a 0.1 ohm shunt with Kelvin leads of 20 ohm each, 47 pF from each
    lead to ground and 100 pF across the leads. The load side of the shunt sits at the input
    common mode (0.5 to 1.5 V), and the shunt voltage moves inp alone. This filter has its
    differential corner near 32 MHz and its common-mode corner near 170 MHz, computed from
    these values. Each p1 connects 2.4 pF of Cs to the filter, so keep the filter capacitors
    large against Cs to limit the kick on the input. With these values the input recovers with
    a time constant of a few ns, against a sample phase of about 245 ns at 2 MS/s. A drive that
    moves inp and inn in opposite directions lowers the second harmonic at 3.0 V (see `THD over
    the corners`_).

Logic inputs
    clk and the requests come from the 1.2 V domain. The testbenches drive them through 200 ohm
    with 1 ns edges and 5 fF of pin load, and the clock with a duty cycle of 50 %. Other duty
    cycles and edges were not simulated.

Real-number model
-----------------

``model/caesura.sv`` is a model of ``channel`` with real-valued inputs and outputs for your
system simulations in a Verilog simulator (it runs in Icarus Verilog). It takes the input when
clk falls, moves it to the output in p2 with the gain Cs/Cf (1 - 1/(beta A0)), an offset and
the output step of charge injection, settles by slewing and then with the loop's time
constant, follows range_x8, speed_fast and pd as the circuit does, and adds input-referred
noise as a seeded Gaussian when you set NOISE. The document *Real-number model* gives its
equations, its parameters and the block simulations that set them.

The model bench of the sign-off run sets every parameter at the corner from block simulations
and, for the output at zero input, from a zero-input run of the channel of its own, on the same
netlists as the channel testbenches (the amplifier extracted, the other blocks as schematics).
It then compares the model with a separate transistor record of the channel on a 16-step x8
staircase from -0.9 FS to +0.9 FS at 2 MS/s, and no parameter comes from that record. The
table gives the parameters and the results of run U, the model bench alone at the four
corners (``signoff sim``) on commit ddbd343. Run V, the closing CI run, gave the same figures.
The specification's limit for the agreement is 0.02 % FS, and its stretch aim for SNDR is
58 dB. The finite-gain error is held below 0.01 % by a row of the project's own.

.. list-table::
   :header-rows: 1

   * - Parameter
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - Cs/Cf, x8
     - 8.00001
     - 8.00000
     - 8.00001
     - 7.99998
   * - Cs/Cf, x2
     - 2.00009
     - 2.00068
     - 2.00020
     - 2.00003
   * - Feedback factor, x8
     - 0.0656
     - 0.0695
     - 0.0682
     - 0.0612
   * - Feedback factor, x2
     - 0.2080
     - 0.2189
     - 0.2152
     - 0.1958
   * - A0, 2 MS/s bias (dB)
     - 146.7
     - 130.4
     - 148.1
     - 146.0
   * - A0, 200 kS/s bias (dB)
     - 145.7
     - 116.9
     - 145.9
     - 144.5
   * - Loop crossover, x8, 2 MS/s (MHz)
     - 8.06
     - 6.19
     - 8.61
     - 9.80
   * - Loop crossover, x2, 2 MS/s (MHz)
     - 19.43
     - 14.45
     - 20.27
     - 24.28
   * - Loop crossover, x8, 200 kS/s (MHz)
     - 1.75
     - 1.23
     - 1.88
     - 2.33
   * - Loop crossover, x2, 200 kS/s (MHz)
     - 4.17
     - 2.86
     - 4.41
     - 5.68
   * - Fastest output rate, 2 MS/s (V/us)
     - 52.4
     - 48.2
     - 55.1
     - 60.8
   * - Fastest output rate, 200 kS/s (V/us)
     - 8.9
     - 6.6
     - 8.9
     - 11.4
   * - Systematic input offset (uV)
     - 0.0000
     - 0.0013
     - 0.0000
     - 0.0000
   * - Output at zero input, x8 (mV)
     - 0.1176
     - 0.0965
     - 0.0967
     - 0.1406
   * - Output at zero input, x2 (mV)
     - 0.0670
     - 0.0566
     - 0.0536
     - 0.0785
   * - Input-referred noise (uV rms)
     - 92.5
     - 100.8
     - 77.0
     - 87.6
   * - Finite-gain error, x8 (%)
     - 0.000079
     - 0.002051
     - 0.000074
     - 0.000097
   * - Model against transistors (% FS)
     - 0.01433
     - 0.00575
     - 0.00893
     - 0.01766
   * - SNDR, x8, 0.9 FS, 4096 conversions (dB)
     - 58.61
     - 57.87
     - 60.21
     - 59.09

The model is linear. It leaves out the input switch's distortion, so use the THD figures above
for x2 near full scale. At tt, ss_cold and ff_cold the transistors' x8 gain sits 1.9e-4 to
3.4e-4 below the model's, and at ss_hot 1.1e-4 above it, which is most of the difference in
the table. The document *Real-number model* (section *What the model leaves out*) gives the
two causes that a probe run found. The timing parameters (non-overlap, read instant, bias
start-up) are the design values and are not simulated by the model bench.

Plots
-----

Each plot is drawn by the plot script from the records of run P at tt (3.3 V, 27 C), and its
title names the run and the corner. In every one the amplifier is its extracted layout and the
other blocks are schematics.

.. figure:: plots/settle.png

   x8 step from -0.95 FS to +0.95 FS at 2 MS/s with the converter's read, and the error against
   the same step with a tenfold amplify phase (run P, tt).

.. figure:: plots/loop_gain.png

   Magnitude and phase of the differential loop gain in p2 at the 2 MS/s bias, x8 and x2
   (run P, tt).

.. figure:: plots/noise.png

   Input-referred density of the p2 amplifier noise, and the shares of the noise estimate in x8
   at 2 MS/s (run P, tt).

.. figure:: plots/thd.png

   Spectrum of 64 held samples, x2 at 2 MS/s with a 1.8 Vpp output, at the input common mode
   with the higher THD (run P, tt, vicm 1.5 V).

.. figure:: plots/offset.png

   Input-referred offset of the 30 mismatch samples, both ranges and both speeds (run P, tt).

.. figure:: plots/wake.png

   Output after the logic releases power-down, against the same record's conversions 21 and 22,
   with the 0.1 % FS band and the mark at 16 periods (run P, tt).

.. figure:: plots/ota_layout.png

   The amplifier's layout, 92.4 um by 463.5 um, drawn by the layout script on commit f17d89c.

What was not run
----------------

* Only the function and wake testbenches simulate the top level with the logic, ``caesura``,
  at transistor level. Going fast (raising clk to 2 MHz after valid) is checked only against
  the real-number model.
* Power in power-down, supply rejection, input bandwidth and crosstalk have no testbench.
* Offset with 30 samples, THD and power ran at tt only in runs N and P. The other corners come from
  run M and from the note on the second harmonic, as stated in each row.
* vcmi and vcmo were simulated only at 1.6 V and 1.2 V, from 10 ohm, and the output only with
  the 1 pF sampler.
* The clock's duty cycle and the logic inputs' edges were not varied.
* The noise figure is an estimate from .noise and kT/C, not a periodic noise analysis.
