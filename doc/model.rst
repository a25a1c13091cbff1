Real-number model
=================

``model/caesura.sv`` is a SystemVerilog model of the channel with real-valued ports. It runs
in Icarus Verilog with no analog simulator, and it carries the control logic's testbench and
the long records that a transistor-level run cannot afford.

Equations
---------
The input is taken when clk falls at the end of p1. The amplify phase p2 starts one
non-overlap time later, and the output settles towards

.. math::

   v_{out} = \frac{C_s}{C_f}\left(1 - \frac{1}{\beta A_0}\right)(v_{in} + V_{os}) + V_{inj}

where Cs/Cf is the capacitor ratio of the range with its parasitics, beta = Cf/(Cs + Cf + Cp)
the feedback factor, A0 the amplifier's DC gain at the selected speed, Vos the systematic
input offset and Vinj the output step that charge injection leaves at zero input. The output
starts from zero, where S5 left it in p1. It slews at the slew rate SR while the linear
response would be faster, then settles exponentially with the time constant
tau = 1/(2 pi f_c) of the loop's crossover f_c. The converter reads the output when smp
falls, just after clk rises. The range is taken while clk is high, as the range latch takes
it in p1. In power-down the outputs sit at vcmo and smp stays low, and after pd falls an
amplifier whose bias has not started (START_NS) leaves the output at zero. Noise is added at
the input as a seeded Gaussian with the rms value of the noise estimate, and is zero unless
NOISE is set.

Parameters and their block simulations
--------------------------------------
The command bench ``model`` (``tools/model_bench.py``) simulates the blocks at the corner it
is given, through the same cell netlists as every other bench (the amplifier extracted, the
other blocks as schematics), and hands the results to the model. No parameter comes from the
transistor record that the model is compared with.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Meaning
     - Block simulation
   * - RATIO_X8, RATIO_X2
     - Cs/Cf with parasitics
     - ``benches/model_caps.spice``: cap_array alone in the p2 state at 1 MHz, the summing
       nodes held at vcmi by current probes; the bottom plates and then the outputs are driven
   * - A0_FAST, A0_SLOW
     - Amplifier DC gain
     - The ota_loop deck in p2, x8, with its real load: the amplifier's gain at 1 Hz
   * - BETA_X8, BETA_X2
     - Feedback factor
     - The same decks: loop gain over amplifier gain at 1 kHz
   * - CROSSOVER_*
     - Loop crossover, each range and speed
     - The same decks: unity-gain frequency of the differential loop gain
   * - SLEW_FAST, SLEW_SLOW
     - Fastest output rate
     - A 1 V differential output step from a charge step into the summing nodes, x8, with the
       loop deck's fixtures replaced by 1 GOhm (see the note *Slew step with the loop
       fixtures*)
   * - OFFSET
     - Systematic input offset
     - The loop deck's operating point: outp - outn over A0
   * - INJECTION_X8, INJECTION_X2
     - Output at zero input, less the offset's share
     - A zero-input run of the channel of its own (``benches/model_channel.spice`` with every
       level at zero), which is never compared: ten conversions in x8, the last two averaged,
       then two in x2, averaged
   * - NOISE
     - Input-referred noise
     - The noise deck and its estimate, as the noise bench makes them
   * - NONOVERLAP_NS, READ_NS, P2_END_NS, START_NS
     - Phase timing and bias start-up
     - Not simulated here: the model keeps the clock generator's and the bias start-up's
       design values (3 ns, 1.2 ns, 3 ns and 1 us), which move the settled output by far less
       than the agreement limit

The finite-gain share of the gain error, 1/(beta A0) in x8 at the slower of both speeds, is
printed as ``gain_error_pct``. A row of the project's own holds it below 0.01 %, a fifth of the
settling row's 0.05 % FS.

Comparison with the transistors
-------------------------------
The transistor channel (``benches/model_channel.spice``) powers up from zero charge at
2 MS/s with the fast bias and takes eight zero-input conversions in x8 as warm-up, then a
16-step staircase in x8 from -0.9 FS to +0.9 FS. Each level is set in mid-p2 of the conversion
before its sample, as in the function bench. The model runs on the same levels, ranges and
clock, and the bench prints ``error_pct_fs``, the worst difference of the settled outputs
over the 16 steps in % of the 2 V full scale. The specification's limit is 0.02 % FS.

The staircase runs in x8 alone. In x2 the input switch's distortion (the THD row) already
reaches about 0.006 % FS at tt and more at the slow corners, which the linear model leaves out
by design, so x2 is compared with the transistors by the function bench against Cs/Cf and not
by this bench.

What the model leaves out
-------------------------
At tt, ss_cold and ff_cold the transistors' x8 gain lies 1.9e-4 to 3.4e-4 below the model's,
and at ss_hot 1.1e-4 above it, which is most of the difference that the bench prints. A probe
run at tt on the same deck, with the bottom plates and summing nodes saved, shows two causes
that no block simulation of the model measures:

* The bottom plates are 7.9e-5 of the input short of it when S2 opens, and still moving by
  about 1.5 uV in the following 2 ns, so the input switch has not quite finished tracking.
* The summing nodes end p2 about 9 uV (differential, at 0.9 V output) from where S2 left
  them. That is an effective amplifier gain of about 106 dB over the amplify phase, against
  the 147 dB that the loop deck gives at DC, and it costs about 1.6e-4 of the gain.

The zero-input output still falls after power-up while the staircase runs. The zero-input run
takes its x8 level at conversions 8 and 9, where it falls by 2 to 6 uV a conversion at the four
corners, and the staircase starts at conversion 8 and ends at conversion 23.

``sndr_db`` comes from a coherent record of 4096 conversions of the model in x8, a sine of
0.9 FS in 1021 cycles, with the noise of the corner's estimate and a fixed seed. It is the
signal bin over every other bin but DC. The model has no distortion, so this is the SNR of
the noise estimate at 0.9 FS.
