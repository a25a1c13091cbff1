// Caesura-Shunt model, record bench

`timescale 1ns / 1ps

module caesura_record_tb #(
    parameter real RATIO_X8 = 8.0,
    parameter real RATIO_X2 = 2.0,
    parameter real BETA_X8 = 0.083,
    parameter real BETA_X2 = 0.27,
    parameter real A0_FAST = 1.0e6,
    parameter real A0_SLOW = 1.0e6,
    parameter real CROSSOVER_X8_FAST = 7.5e6,
    parameter real CROSSOVER_X2_FAST = 20.0e6,
    parameter real CROSSOVER_X8_SLOW = 1.3e6,
    parameter real CROSSOVER_X2_SLOW = 3.0e6,
    parameter real SLEW_FAST = 100.0e6,
    parameter real SLEW_SLOW = 15.0e6,
    parameter real OFFSET = 0.0,
    parameter real INJECTION_X8 = 0.0,
    parameter real INJECTION_X2 = 0.0,
    parameter real NOISE = 0.0,
    parameter int SEED = 1,

    // clock period (ns), input common mode (V), and the sine record used without a level file
    parameter real PERIOD_NS = 500.0,
    parameter real VICM = 1.0,
    parameter int COUNT = 4096,
    parameter int CYCLES = 1021,
    parameter real AMPLITUDE = 0.1125
);

  localparam real PI = 3.141592653589793;

  logic clk = 1'b0;
  logic range_x8 = 1'b1;
  real inp = VICM, inn = VICM;
  real outp, outn;
  logic smp;

  caesura #(
      .RATIO_X8(RATIO_X8),
      .RATIO_X2(RATIO_X2),
      .BETA_X8(BETA_X8),
      .BETA_X2(BETA_X2),
      .A0_FAST(A0_FAST),
      .A0_SLOW(A0_SLOW),
      .CROSSOVER_X8_FAST(CROSSOVER_X8_FAST),
      .CROSSOVER_X2_FAST(CROSSOVER_X2_FAST),
      .CROSSOVER_X8_SLOW(CROSSOVER_X8_SLOW),
      .CROSSOVER_X2_SLOW(CROSSOVER_X2_SLOW),
      .SLEW_FAST(SLEW_FAST),
      .SLEW_SLOW(SLEW_SLOW),
      .OFFSET(OFFSET),
      .INJECTION_X8(INJECTION_X8),
      .INJECTION_X2(INJECTION_X2),
      .NOISE(NOISE),
      .SEED(SEED)
  ) channel (
      .inp(inp),
      .inn(inn),
      .clk(clk),
      .pd(1'b0),
      .range_x8(range_x8),
      .speed_fast(1'b1),
      .outp(outp),
      .outn(outn),
      .smp(smp)
  );

  real levels[$];
  logic ranges[$];
  string level_file, out_file;
  int out_fd, conversions, read_count = 0;

  // Read the levels, one conversion a line (differential input in V, 1 for x8), or make the sine
  initial begin
    int fd, code, x8;
    real level;
    if ($value$plusargs("levels=%s", level_file)) begin
      fd = $fopen(level_file, "r");
      if (fd == 0) begin
        $display("ERROR cannot read %s", level_file);
        $finish(1);
      end
      while (!$feof(fd)) begin
        code = $fscanf(fd, "%f %d\n", level, x8);
        if (code == 2) begin
          levels.push_back(level);
          ranges.push_back(x8 != 0);
        end else if (code != -1) begin
          $display("ERROR unread line %0d of %s", levels.size() + 1, level_file);
          $finish(1);
        end
      end
      $fclose(fd);
    end else begin
      for (int k = 0; k < COUNT; k++) begin
        levels.push_back(AMPLITUDE * $sin(2.0 * PI * CYCLES * k / COUNT));
        ranges.push_back(1'b1);
      end
    end
    conversions = levels.size();
    if (!$value$plusargs("out=%s", out_file)) out_file = "model.txt";
    out_fd = $fopen(out_file, "w");
    $display("# model record: %0d conversions", conversions);
  end

  // Run the clock, high in p1, and set each level and range in mid-p2 before its sample
  initial begin
    #(PERIOD_NS / 4);
    for (int k = 0; k < conversions; k++) begin
      inp = VICM + 0.5 * levels[k];
      inn = VICM - 0.5 * levels[k];
      range_x8 = ranges[k];
      #(PERIOD_NS / 4) clk = 1'b1;
      #(PERIOD_NS / 2) clk = 1'b0;
      #(PERIOD_NS / 4);
    end
    #(PERIOD_NS / 4) clk = 1'b1;
    #(PERIOD_NS / 2);
    $fclose(out_fd);
    $display("# model record: %0d outputs written", read_count);
    $finish;
  end

  // Write each output as the converter reads it
  always @(negedge smp) begin
    $fwrite(out_fd, "%0d %.6f %.9e %.9e\n", read_count, $realtime, levels[read_count], outp - outn);
    read_count++;
  end

endmodule
