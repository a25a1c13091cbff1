Control logic (cs_ctrl)
=======================

cs_ctrl is not built yet. This page holds the rules that it must meet, so that its bench
can check them when it is written. It will be SystemVerilog on the 1.2 V cells, and it will
join the channel in ``spice/caesura.spice`` through ngspice's d_cosim.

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
