Control logic (cs_ctrl)
=======================

cs_ctrl is the channel's control logic, written in SystemVerilog (``rtl/cs_ctrl.sv``) for
the 1.2 V standard cells. It is verified in Icarus Verilog against the channel's real-number
model and is placed and routed with the kit's stock OpenROAD flow. In ``caesura``
(``spice/caesura.spice``) it runs in Icarus under ngspice's d_cosim and drives the
transistor-level channel, and the function and wake benches run through it.

Function
--------
cs_ctrl synchronises the user's enable, range and speed requests to clk and drives pd,
range_x8 and speed_fast. It raises valid 16 clk periods after a wake or a change of speed,
and valid falls as soon as any speed request or power-down is seen.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - clk
     - in
     - Sample clock, the same as the channel's
   * - rst_n
     - in
     - Asynchronous reset, active low
   * - en, range_req, fast_req
     - in
     - User requests, asynchronous to clk
   * - pd, range_x8, speed_fast
     - out
     - Channel controls
   * - valid
     - out
     - The sample handed over at the falling edge of smp is good
   * - range_tag
     - out
     - The range (1 for x8) that the sample handed over at the falling edge of smp used

Clock and speed order
---------------------
clk may run at 2 MHz only while speed_fast is high and valid has risen. To go fast, request
fast, wait for valid, then raise clk to 2 MHz. To go slow, lower clk to 200 kHz first, then
request slow. At 2 MHz with the slow bias, x8 settles for about two time constants and a
sample is at least 13% wrong, so valid must never be high in that state. The bench must
check both orders.

While pd is high the bias is off, so clk may already run at 2 MHz through reset and power-down.
Request fast together with en or before it, so that speed_fast is high when pd falls. valid
then rises 16 periods after pd falls, and clk stays at 2 MHz through the wake.

After the change to the slow bias, the channel's output needs several 200 kHz periods to
return to its level, because the bias falls at the start of a 2.5 us p2 while the CMFB still
holds its 2 MS/s level. The first conversion on the slow bias is 0.6 to 3.2 % FS off, the
second up to 0.27 % FS, and the ninth is within 8 uV (tt, ss_hot and ss_cold). valid rises
16 periods after the change, so it covers this.

Range of each sample
--------------------
A range request reaches range_x8 after an uncertain number of clk edges, and the range
latch in cap_array takes it in the next p1. range_tag must therefore follow the range that
the latch actually held during each sample's p1, delayed by one conversion, so that a reader
always knows the gain of the sample it takes at the falling edge of smp. The bench must
check range_tag across range changes at every phase of clk, and the function bench must
compare it with the gain it measures.

Wake count
----------
valid rises exactly 16 periods after pd falls. A count of 15 is one of the planted faults
that the bench must catch.

Timing
------
pd, speed_fast, the wake count, valid and range_tag move at the falling edge of clk, at the
start of p2, so they are steady for half a period on either side of the converter's read at
the falling edge of smp. range_x8 moves at the rising edge of clk, when the range latch in
cap_array opens, so the latch has the whole of p1 to take it. Each request passes through two
registers clocked on the falling edge, so en and fast_req reach pd and speed_fast at the third
falling edge after they change, and range_req reaches range_x8 at the rising edge that follows
the second falling edge.

The reset is asynchronous and is released without a synchroniser. This is safe because every
register other than a synchroniser's first stage loads its own reset value at the first edge
after release.

Verification
------------
You run the testbench and the reset test with ``make ctrl-sim``. The script
``tools/ctrl_sim.py`` compiles ``rtl/cs_ctrl_tb.sv`` and ``rtl/cs_ctrl_reset_tb.sv`` with
``iverilog -g2012``, runs them and prints two figures, ``failures`` and ``reset_unknowns``. Both must be 0. The script exits with an error when a bench cannot be
compiled, crashes, times out or does not print its figure.

The testbench connects cs_ctrl to the model ``caesura`` in ``model/caesura.sv`` and drives the
requests at phases drawn from a fixed seed. Every request is made at each sixteenth of the
clk period and within 0.2 ns of each clk edge. Each miss is printed with its time and counted
as one failure. The testbench checks the following:

- valid rises exactly 16 periods after pd falls or speed_fast changes, and falls at the
  same edge at which pd rises or speed_fast changes.
- pd, speed_fast, valid and range_tag move only at falling clk edges, and range_x8 only at
  rising edges. Each request reaches its output within four periods.
- range_tag at each falling edge of smp equals the gain (8 or 2) that the model's output
  shows against the sampled input while the range changes.
- Both clock and speed orders are run, and valid is never high while clk runs at 2 MHz with
  the slow bias.
- Every sample read while valid is high lies within 0.5 % of full scale (2 V differential)
  of the gain times the input.

As a check of the testbench itself, clk is also raised to 2 MHz on the slow bias, and most
x8 samples must then miss the 0.5 % limit.

The reset test asserts rst_n with every input unknown, then with the inputs defined, releases
it between clk edges and runs cs_ctrl through a wake, a speed change and a range change. It
counts every output bit that is x or z at each check after reset is first asserted.

The planted fault ``tests/faults/wake_count_15.patch`` sets the wake count to 15. The fault
check of ``signoff run`` applies it to a copy of the project and expects the ctrl_bench row to
fail. Applied by hand to a clone, it gave 53 failures, one for each time valid rose early.

With the transistor-level channel
---------------------------------
``caesura`` (``spice/caesura.spice``) is the channel with cs_ctrl in front of it. It has the
ports of ``channel``, with clk, rst_n, en, range_req and fast_req in place of pd, range_x8 and
speed_fast, and with valid and range_tag added. cs_ctrl runs in Icarus as one d_cosim instance
with one input and one output vector (``rtl/cs_ctrl_cosim.sv``). Bridges read its inputs at half
of vddd and drive its outputs from 0 to vddd with 0.2 ns edges through 200 ohm, which stands
for the output stage of a logic cell. ``make netlists`` compiles the image
``build/rtl/cs_ctrl.vvp``, which a deck names through ``$ROOT``, the project's root as the
sign-off command sets it.

Two limits of d_cosim shape every deck that includes ``caesura``:

- Icarus runs only once in an ngspice process, so the deck holds a single transient. A second
  transient after ``reset`` would run with the logic's outputs stuck.
- With any XSPICE device in the circuit, ngspice lowers ``trtol`` from 7 to 1. The deck sets
  ``set xtrtol=7`` before its transient, which keeps the step control of the other channel
  benches and about halves the run time.

The function and wake benches run through ``caesura`` and drive the requests and rst_n through
the bench's driver fixture. rst_n is released at 300 ns, once the supplies are up.

.. list-table::
   :header-rows: 1

   * - Bench
     - Sequence
     - Figures
   * - function
     - en, fast_req and range_req are high at reset, so pd falls and speed_fast rises at
       1.5 us. Four range requests, at three phases of clk, move range_x8 three times among
       the judged 2 MS/s conversions and back to x8 at the first 200 kHz rising edge. After
       20 conversions at 2 MS/s the clock drops to 200 kHz with a p1 of 2.5 us.
       fast_req falls in that p1, and speed_fast falls at the third 200 kHz falling edge.
     - ``error_pct_fs``, ``tag_mismatches``
   * - wake
     - fast_req and range_req are high at reset and en rises at 0.6 us, so speed_fast rises at
       1.5 us in power-down and pd falls at 2.0 us. 22 conversions follow at 2 MS/s.
     - ``error_pct_fs``, ``valid_delay_periods``

The function measurement judges each conversion against the gain of the range that
cap_array's latch held while the conversion was amplified. It reads range_tag at each falling
edge of smp and compares it with the gain (2 or 8) that lies nearer to the output over the
input. ``tag_mismatches`` counts the judged reads where the two differ (row
``function_range_tag``, at most 0). Every input of the bench is large enough that an output
within the function limit lies nearer to its own gain. The judged reads are the 2 MS/s ones
after six warm-up conversions, the two 200 kS/s ones on the fast bias and the 200 kS/s ones on
the slow bias after six warm-up conversions. The conversion during which the bias changes
is not judged.

The wake measurement gives ``valid_delay_periods``, the number of clk periods from the fall of
pd to the first rise of valid (row ``wake_valid_delay``, exactly 16). The read that valid first
marks is judged against the running reference together with the reads from the last one
within 16 periods to the 20th, and the worst of them is ``error_pct_fs``. The running
reference is the mean of reads 21 and 22.

Both measurements stop with an error when any conversion after pd falls ran on the 2 MHz
clock with the slow bias in its p1 or its p2.

The results below come from ``signoff sim signoff/caesura.toml function wake`` at the corners
named. The other corners were not run with the benches in this form.

.. list-table::
   :header-rows: 1

   * - Bench
     - Corner
     - ``error_pct_fs``
     - Other figure
   * - function
     - tt, vicm 0.5 V
     - 0.0191 % FS
     - ``tag_mismatches`` 0
   * - function
     - tt, vicm 1.5 V
     - 0.0203 % FS
     - ``tag_mismatches`` 0
   * - function
     - ss_cold, vicm 0.5 V
     - 0.0226 % FS
     - ``tag_mismatches`` 0
   * - function
     - ss_cold, vicm 1.5 V
     - 0.0236 % FS
     - ``tag_mismatches`` 0
   * - wake
     - tt
     - 0.000018 % FS
     - ``valid_delay_periods`` 16

At both corners the first judged conversion on the slow bias moved by 0.4 to 4.5 uV from the
last warm-up conversion at the same input. The planted fault that drives S5 with p2, applied by
hand to a clone, gave 44.96 % FS and 10 tag mismatches in both function runs at tt.

On one ngspice thread at tt, with the new and the old deck run side by side on a machine that
was otherwise idle, a function run (vicm 1.5 V) took 261.5 CPU-seconds against 251.6 for the
earlier bench through ``channel`` (455.8 against 444.1 in a second pair), and a wake run took
137.3 against 184.1.

Implementation
--------------
You run the flow with ``make ctrl-flow``. The script ``flow/ctrl_flow.py`` takes cs_ctrl
through the stock OpenROAD flow in ``$FLOW_HOME`` with ``flow/config.mk`` and
``flow/cs_ctrl.sdc``, in a folder of its own under ``build/`` (under the run's folder when
signoff runs it). The flow repairs timing at the slow and fast corners. The routed block is then
timed at each corner alone, with a derate of 0.95 early and 1.05 late and the extracted
parasitics. The script prints the worst of the setup and hold slacks at each corner, and the
violations left by detailed routing. It exits with an error when the flow fails or a report
is missing, or when any endpoint other than a synchroniser's first stage is untimed.

The SDC gives clk a period of 500 ns (2 MHz). The requests and rst_n are declared asynchronous
with false paths. The outputs have 20 ns output delays, against the rising edge of clk for
those that the converter reads and against the falling edge for range_x8.

The results below come from ``signoff sim signoff/caesura.toml ctrl_flow``.

.. list-table::
   :header-rows: 1

   * - Corner
     - Setup slack
     - Hold slack
   * - slow (1.08 V, 125 C)
     - 227.9 ns
     - 0.409 ns
   * - fast (1.32 V, -40 C)
     - 228.5 ns
     - 0.142 ns

The block holds 16 registers in 81 cells, 5 of them hold buffers, over 1374 um\ :sup:`2` of
a 95 um by 95 um die. Detailed routing leaves no violations. The flow and the timing take
about 51 CPU-seconds on two cores.
