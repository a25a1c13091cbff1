// Caesura-Shunt channel, real-number model

`timescale 1ns / 1ps

module caesura #(
    // capacitor ratios Cs/Cf with parasitics, and feedback factors Cf/(Cs + Cf + Cp)
    parameter real RATIO_X8 = 8.0,
    parameter real RATIO_X2 = 2.0,
    parameter real BETA_X8 = 0.083,
    parameter real BETA_X2 = 0.27,

    // amplifier DC gain (V/V), loop crossover (Hz) and output slew rate (V/s, differential)
    parameter real A0_FAST = 1.0e6,
    parameter real A0_SLOW = 1.0e6,
    parameter real CROSSOVER_X8_FAST = 7.5e6,
    parameter real CROSSOVER_X2_FAST = 20.0e6,
    parameter real CROSSOVER_X8_SLOW = 1.3e6,
    parameter real CROSSOVER_X2_SLOW = 3.0e6,
    parameter real SLEW_FAST = 100.0e6,
    parameter real SLEW_SLOW = 15.0e6,

    // systematic input offset and output charge-injection step (V)
    parameter real OFFSET = 0.0,
    parameter real INJECTION_X8 = 0.0,
    parameter real INJECTION_X2 = 0.0,

    // input-referred noise (V rms) and its seed, zero for a quiet model
    parameter real NOISE = 0.0,
    parameter int SEED = 1,

    // bias start-up after power-down ends, and the phase timing after the clk edges (ns)
    parameter real START_NS = 1000.0,
    parameter real NONOVERLAP_NS = 3.0,
    parameter real READ_NS = 1.2,
    parameter real P2_END_NS = 3.0,
    parameter real STEP_NS = 1.0,

    parameter real VCMO = 1.2
) (
    input real inp,
    input real inn,
    input logic clk,
    input logic pd,
    input logic range_x8,
    input logic speed_fast,
    output real outp,
    output real outn,
    output logic smp
);

  localparam real PI = 3.141592653589793;

  real  vout = 0.0;  // differential output
  real  target = 0.0;
  real  p2_start = 0.0;
  real  tau = 1.0;
  real  slew = 1.0;
  real  awake_at = 0.0;
  logic amplifying = 1'b0;
  logic range_held = 1'b0;
  int   seed = SEED;

  // Gaussian draw by Box-Muller from the seeded uniform generator
  function automatic real gaussian();
    real u1, u2;
    u1 = ($unsigned($random(seed)) + 1.0) / 4294967297.0;
    u2 = ($unsigned($random(seed)) + 1.0) / 4294967297.0;
    return $sqrt(-2.0 * $ln(u1)) * $cos(2.0 * PI * u2);
  endfunction

  // Output settling in p2: slewing while the linear rate would exceed the slew rate, then
  // an exponential with the loop's time constant. The output starts from zero, where S5
  // left it in p1.
  function automatic real settled(input real elapsed);
    real step_size, slewing, direction;
    if (elapsed <= 0.0) return 0.0;
    step_size = target < 0.0 ? -target : target;
    direction = target < 0.0 ? -1.0 : 1.0;
    if (step_size <= slew * tau) return target * (1.0 - $exp(-elapsed / tau));
    slewing = (step_size - slew * tau) / slew;
    if (elapsed <= slewing) return direction * slew * elapsed;
    return target - direction * slew * tau * $exp(-(elapsed - slewing) / tau);
  endfunction

  task automatic drive_outputs();
    outp = VCMO + 0.5 * vout;
    outn = VCMO - 0.5 * vout;
  endtask

  initial drive_outputs();

  // power-down holds the outputs at vcmo and stops the phases
  always @(pd) begin
    if (pd) begin
      amplifying = 1'b0;
      smp = 1'b0;
      vout = 0.0;
      drive_outputs();
    end else begin
      awake_at = $realtime + START_NS;
    end
  end

  // take the range while p1 is high
  always @(clk or range_x8) if (clk && !pd) range_held = range_x8;

  // sample at the end of p1 and amplify in p2
  always @(negedge clk) begin
    if (!pd) begin
      real vin, gain, crossover, a0, beta, injection;
      vin = inp - inn + OFFSET;
      if (NOISE > 0.0) vin = vin + NOISE * gaussian();
      beta = range_held ? BETA_X8 : BETA_X2;
      a0 = speed_fast ? A0_FAST : A0_SLOW;
      injection = range_held ? INJECTION_X8 : INJECTION_X2;
      gain = (range_held ? RATIO_X8 : RATIO_X2) * (1.0 - 1.0 / (beta * a0));
      if (range_held) crossover = speed_fast ? CROSSOVER_X8_FAST : CROSSOVER_X8_SLOW;
      else crossover = speed_fast ? CROSSOVER_X2_FAST : CROSSOVER_X2_SLOW;
      tau = 1.0e9 / (2.0 * PI * crossover);
      slew = (speed_fast ? SLEW_FAST : SLEW_SLOW) * 1.0e-9;

      // An amplifier whose bias has not started leaves the output at zero.
      target = $realtime >= awake_at ? gain * vin + injection : 0.0;
      #(NONOVERLAP_NS);
      if (!pd && !clk) begin
        p2_start = $realtime;
        amplifying = 1'b1;
        smp = 1'b1;
      end
    end
  end

  // follow the settling output through p2
  always #(STEP_NS) begin
    if (amplifying) begin
      vout = settled($realtime - p2_start);
      drive_outputs();
    end
  end

  // hand the output over at the falling edge of smp, then reset it in p1
  always @(posedge clk) begin
    if (amplifying) begin
      #(READ_NS);
      vout = settled($realtime - p2_start);
      drive_outputs();
      smp = 1'b0;
      #(P2_END_NS - READ_NS + NONOVERLAP_NS);
      amplifying = 1'b0;
      vout = 0.0;
      drive_outputs();
    end
  end

endmodule
