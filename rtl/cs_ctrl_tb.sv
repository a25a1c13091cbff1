// cs_ctrl testbench with the channel model

`timescale 1ns / 1ps

module cs_ctrl_tb;

  localparam int SEED = 20261222;
  localparam int WAKE_PERIODS = 16;
  localparam real SLOW_PERIOD = 5000.0;
  localparam real FAST_PERIOD = 500.0;
  localparam real FULL_SCALE = 2.0;
  localparam real TOLERANCE = 0.005 * FULL_SCALE;
  localparam real MAX_INPUT = 0.11;
  localparam real MIN_INPUT = 0.02;
  localparam int PHASE_BINS = 16;
  localparam int REQUEST_EDGES = 4;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic en = 1'b0;
  logic range_req = 1'b0;
  logic fast_req = 1'b0;
  logic pd, range_x8, speed_fast, valid, range_tag;
  real inp = 1.0, inn = 1.0;
  real outp, outn;
  logic smp;

  cs_ctrl dut (
      .clk(clk),
      .rst_n(rst_n),
      .en(en),
      .range_req(range_req),
      .fast_req(fast_req),
      .pd(pd),
      .range_x8(range_x8),
      .speed_fast(speed_fast),
      .valid(valid),
      .range_tag(range_tag)
  );

  caesura channel (
      .inp(inp),
      .inn(inn),
      .clk(clk),
      .pd(pd),
      .range_x8(range_x8),
      .speed_fast(speed_fast),
      .outp(outp),
      .outn(outn),
      .smp(smp)
  );

  int seed = SEED;
  int failures = 0;

  task automatic fail(input string message);
    failures++;
    $display("FAIL at %0.3f us: %s", $realtime / 1000.0, message);
  endtask

  function automatic real magnitude(input real value);
    return value < 0.0 ? -value : value;
  endfunction

  function automatic real uniform(input real low, input real high);
    int unsigned draw;
    draw = $urandom(seed);
    return low + (high - low) * (draw / 4294967296.0);
  endfunction

  // Clock

  real half_period = SLOW_PERIOD / 2;
  real last_rise = 0.0, last_fall = -1.0, measured_period = SLOW_PERIOD;

  initial forever begin
    #(half_period) clk = 1'b1;
    #(half_period) clk = 1'b0;
  end

  always @(posedge clk) begin
    measured_period = $realtime - last_rise;
    last_rise = $realtime;
  end

  always @(negedge clk) last_fall = $realtime;

  function automatic logic fast_clock();
    return measured_period < 2 * FAST_PERIOD || half_period < SLOW_PERIOD / 2;
  endfunction

  task automatic set_clock(input real period);
    half_period = period / 2;
    repeat (2) @(posedge clk);
  endtask

  // Request phases

  int phase_hits[3][PHASE_BINS];
  int next_bin[3];
  string request_names[3] = '{"en", "range_req", "fast_req"};

  // Wait for the phase of the next request: within 0.2 ns of a clk edge, or at a random
  // point of the next sixteenth of the period in turn, so that every phase is covered.
  task automatic request_phase(input int request);
    real period, target, wait_ns;
    int bin;
    period = 2 * half_period;
    case ($urandom(seed) % 4)
      0: target = uniform(-0.2, 0.2);
      1: target = period / 2 + uniform(-0.2, 0.2);
      default: begin
        target = (next_bin[request] + uniform(0.0, 1.0)) * period / PHASE_BINS;
        next_bin[request] = (next_bin[request] + 1) % PHASE_BINS;
      end
    endcase
    wait_ns = target - ($realtime - last_rise);
    while (wait_ns <= 0.0) wait_ns += period;
    #(wait_ns);
    bin = int'($floor(($realtime - last_rise) / period * PHASE_BINS)) % PHASE_BINS;
    phase_hits[request][bin]++;
  endtask

  // Input stimulus

  real sampled_input = 0.0;

  always @(negedge clk) begin
    real differential, common;
    sampled_input = inp - inn;
    #10;
    differential = uniform(MIN_INPUT, MAX_INPUT);
    if ($urandom(seed) % 2) differential = -differential;
    common = uniform(0.5, 1.5);
    inp = common + differential / 2;
    inn = common - differential / 2;
  end

  // Valid against the wake count

  int periods_since_change = 0;
  logic counting = 1'b0;

  always @(negedge clk) begin
    logic pd_before, fast_before, valid_before, restart;
    pd_before = pd;
    fast_before = speed_fast;
    valid_before = valid;
    #0.1;
    if (rst_n) begin
      restart = pd !== pd_before || speed_fast !== fast_before;
      if (restart) begin
        if (valid !== 1'b0)
          fail($sformatf("valid is %b at the clk edge where pd went %b to %b and speed_fast %b to %b",
                         valid, pd_before, pd, fast_before, speed_fast));
        periods_since_change = 0;
        counting = !pd;
      end else if (counting && !pd) begin
        periods_since_change++;
      end
      if (valid === 1'b1 && valid_before !== 1'b1 && !(counting && periods_since_change == WAKE_PERIODS))
        fail($sformatf("valid rose %0d periods after pd fell or the speed changed, expected %0d",
                       periods_since_change, WAKE_PERIODS));
      if (valid !== 1'b1 && counting && !pd && periods_since_change == WAKE_PERIODS)
        fail($sformatf("valid is %b %0d periods after pd fell or the speed changed", valid, WAKE_PERIODS));
      if (valid === 1'b0 && valid_before === 1'b1 && !restart)
        fail("valid fell with no change of pd or speed_fast");
      if (valid === 1'b1 && pd !== 1'b0) fail($sformatf("valid is high with pd %b", pd));
    end
  end

  // Edges at which each output moves

  always @(pd or speed_fast or valid or range_tag)
    if (rst_n && $realtime != 0 && ($realtime != last_fall || clk !== 1'b0))
      fail($sformatf("pd %b speed_fast %b valid %b range_tag %b moved away from a falling clk edge",
                     pd, speed_fast, valid, range_tag));

  always @(range_x8)
    if (rst_n && $realtime != 0 && ($realtime != last_rise || clk !== 1'b1))
      fail($sformatf("range_x8 moved to %b away from a rising clk edge", range_x8));

  // Clock and speed order

  logic wrong_order = 1'b0;
  int reads = 0, reads_x8 = 0, reads_x2 = 0, wrong_order_misses = 0, wrong_order_reads = 0;
  real worst_error = 0.0;

  always @(posedge clk)
    if (rst_n && !wrong_order && valid === 1'b1 && speed_fast !== 1'b1 && fast_clock())
      fail($sformatf("valid is high while clk runs with a period of %0.1f ns and the slow bias",
                     measured_period));

  // Samples read by the converter

  always @(negedge smp) begin
    real output_volts, error;
    logic used_x8;
    output_volts = outp - outn;
    used_x8 = magnitude(output_volts - 8.0 * sampled_input) < magnitude(output_volts - 2.0 * sampled_input);
    error = magnitude(output_volts - (used_x8 ? 8.0 : 2.0) * sampled_input);
    if (rst_n && valid === 1'b1 && wrong_order) begin
      if (used_x8) begin
        wrong_order_reads++;
        if (error > TOLERANCE) wrong_order_misses++;
      end
    end else if (rst_n && valid === 1'b1) begin
      reads++;
      if (used_x8) reads_x8++;
      else reads_x2++;
      if (range_tag !== used_x8)
        fail($sformatf("range_tag %b, but the sample read used gain %0d (in %0.4f V, out %0.4f V)",
                       range_tag, used_x8 ? 8 : 2, sampled_input, output_volts));
      if (error > TOLERANCE)
        fail($sformatf("sample off by %0.3f %% FS at gain %0d (in %0.4f V, out %0.4f V)",
                       100 * error / FULL_SCALE, used_x8 ? 8 : 2, sampled_input, output_volts));
      if (error > worst_error) worst_error = error;
    end
  end

  // Requests and their responses

  task automatic set_enable(input logic level);
    int edges = 0;
    request_phase(0);
    en = level;
    while (pd !== !level && edges < REQUEST_EDGES) begin
      @(negedge clk);
      #0.2;
      edges++;
    end
    if (pd !== !level) fail($sformatf("pd is still %b %0d clk periods after en went %b", pd, edges, level));
  endtask

  task automatic set_speed(input logic level);
    int edges = 0;
    request_phase(2);
    fast_req = level;
    while (speed_fast !== level && edges < REQUEST_EDGES) begin
      @(negedge clk);
      #0.2;
      edges++;
    end
    if (speed_fast !== level)
      fail($sformatf("speed_fast is still %b %0d clk periods after fast_req went %b", speed_fast, edges, level));
  endtask

  task automatic set_range(input logic level);
    int edges = 0;
    request_phase(1);
    range_req = level;
    while (range_x8 !== level && edges < REQUEST_EDGES) begin
      @(posedge clk);
      #0.2;
      edges++;
    end
    if (range_x8 !== level)
      fail($sformatf("range_x8 is still %b %0d clk periods after range_req went %b", range_x8, edges, level));
  endtask

  task automatic wait_valid();
    int edges = 0;
    while (valid !== 1'b1 && edges < WAKE_PERIODS + REQUEST_EDGES) begin
      @(negedge clk);
      #0.2;
      edges++;
    end
    if (valid !== 1'b1) fail($sformatf("valid is still %b after %0d clk periods", valid, edges));
  endtask

  // Read samples while the range changes at random phases
  task automatic run_samples(input int periods);
    int remaining = periods;
    while (remaining > 0) begin
      int gap = 1 + $urandom(seed) % 4;
      set_range($urandom(seed) % 2);
      repeat (gap) @(negedge clk);
      remaining -= gap + 1;
    end
  endtask

  // Test sequence

  int wakes = 0, speed_changes = 0;

  initial begin
    $display("cs_ctrl bench, seed %0d", SEED);
    #(3 * SLOW_PERIOD + uniform(0.0, SLOW_PERIOD));
    rst_n = 1'b1;
    repeat (4) @(negedge clk);

    $display("wakes and power-downs at 200 kHz, slow bias");
    repeat (12) begin
      set_enable(1'b1);
      wakes++;
      wait_valid();
      run_samples(8);
      set_enable(1'b0);
      repeat (1 + $urandom(seed) % 3) @(negedge clk);
    end

    $display("wakes cut short by a power-down or a speed request");
    repeat (8) begin
      set_enable(1'b1);
      wakes++;
      repeat (1 + $urandom(seed) % (WAKE_PERIODS - 2)) @(negedge clk);
      if ($urandom(seed) % 2) begin
        set_enable(1'b0);
        set_enable(1'b1);
        wakes++;
      end else begin
        set_speed(1'b1);
        repeat ($urandom(seed) % (WAKE_PERIODS - 2)) @(negedge clk);
        set_speed(1'b0);
        speed_changes += 2;
      end
      wait_valid();
      run_samples(4);
      set_enable(1'b0);
      repeat (2) @(negedge clk);
    end

    $display("speed requests while powered down");
    repeat (6) begin
      set_speed(1'b1);
      repeat (1 + $urandom(seed) % 3) @(negedge clk);
      set_speed(1'b0);
      speed_changes += 2;
      repeat (1 + $urandom(seed) % 3) @(negedge clk);
    end

    $display("slow to fast and back, in the documented orders");
    set_enable(1'b1);
    wakes++;
    wait_valid();
    repeat (10) begin
      set_speed(1'b1);
      speed_changes++;
      wait_valid();
      run_samples(4);
      set_clock(FAST_PERIOD);
      run_samples(60);
      set_clock(SLOW_PERIOD);
      run_samples(2);
      set_speed(1'b0);
      speed_changes++;
      wait_valid();
      run_samples(6);
    end

    $display("power-down at 2 MHz, wake at 200 kHz");
    repeat (4) begin
      set_speed(1'b1);
      speed_changes++;
      wait_valid();
      set_clock(FAST_PERIOD);
      run_samples(20);
      set_enable(1'b0);
      repeat (3) @(negedge clk);
      set_clock(SLOW_PERIOD);
      set_enable(1'b1);
      wakes++;
      wait_valid();
      set_clock(FAST_PERIOD);
      run_samples(20);
      set_clock(SLOW_PERIOD);
      set_speed(1'b0);
      speed_changes++;
      wait_valid();
    end

    $display("wrong order, 2 MHz on the slow bias, to show that the sample check can see it");
    set_range(1'b1);
    repeat (2) @(negedge clk);
    wrong_order = 1'b1;
    set_clock(FAST_PERIOD);
    repeat (20) @(negedge clk);
    set_clock(SLOW_PERIOD);
    repeat (2) @(negedge clk);
    wrong_order = 1'b0;
    if (wrong_order_reads < 10 || wrong_order_misses < wrong_order_reads / 2)
      fail($sformatf("only %0d of %0d x8 samples read at 2 MHz on the slow bias were off by more than %0.1f %% FS",
                     wrong_order_misses, wrong_order_reads, 100 * TOLERANCE / FULL_SCALE));
    $display("%0d of %0d x8 samples at 2 MHz on the slow bias were off by more than %0.1f %% FS",
             wrong_order_misses, wrong_order_reads, 100 * TOLERANCE / FULL_SCALE);

    // Every request at every phase of clk
    for (int request = 0; request < 3; request++) begin
      int empty;
      string row;
      empty = 0;
      row = "";
      for (int bin = 0; bin < PHASE_BINS; bin++) begin
        row = {row, $sformatf(" %0d", phase_hits[request][bin])};
        if (phase_hits[request][bin] == 0) empty++;
      end
      $display("%s changes by sixteenth of the clk period:%s", request_names[request], row);
      if (empty > 0) fail($sformatf("%s never changed in %0d of the %0d phase bins", request_names[request],
                                    empty, PHASE_BINS));
    end

    $display("%0d wakes, %0d speed changes, %0d samples read with valid high (%0d x8, %0d x2), worst error %0.4f %% FS",
             wakes, speed_changes, reads, reads_x8, reads_x2, 100 * worst_error / FULL_SCALE);
    if (reads_x8 < 100 || reads_x2 < 100) fail("too few samples read in one of the ranges");
    $display("failures = %0d", failures);
    $finish;
  end

  // Stop a bench that hangs, with no figure
  initial begin
    #50ms;
    $display("cs_ctrl bench timed out at %0.3f us", $realtime / 1000.0);
    $finish;
  end

endmodule
