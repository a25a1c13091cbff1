// cs_ctrl reset test

`timescale 1ns / 1ps

module cs_ctrl_reset_tb;

  localparam real PERIOD = 500.0;

  logic clk, rst_n, en, range_req, fast_req;
  logic pd, range_x8, speed_fast, valid, range_tag;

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

  int checks = 0, unknowns = 0;

  // Count the output bits that are x or z
  task automatic check(input string when);
    logic [4:0] outputs;
    int missing;
    outputs = {pd, range_x8, speed_fast, valid, range_tag};
    missing = 0;
    for (int bit_index = 0; bit_index < 5; bit_index++)
      if ($isunknown(outputs[bit_index])) missing++;
    checks++;
    unknowns += missing;
    if (missing > 0)
      $display("at %0.1f ns, %s: pd %b range_x8 %b speed_fast %b valid %b range_tag %b", $realtime, when,
               pd, range_x8, speed_fast, valid, range_tag);
  endtask

  task automatic clock_periods(input int periods, input string when);
    repeat (periods) begin
      clk = 1'b1;
      #1 check(when);
      #(PERIOD / 2 - 1) clk = 1'b0;
      #1 check(when);
      #(PERIOD / 2 - 1);
    end
  endtask

  initial begin
    $display("cs_ctrl reset test");

    // Assert the reset with every input unknown
    #10 rst_n = 1'b0;
    repeat (4) #(PERIOD / 4) check("reset, clk and inputs unknown");
    clk = 1'b0;
    #1 check("reset, clk low, inputs unknown");
    clk = 1'bx;
    #1 check("reset, clk unknown again");
    clk = 1'b0;
    clock_periods(4, "reset, clk running, inputs unknown");
    $display("%0d unknown output bits in %0d checks with the inputs unknown", unknowns, checks);

    // Define the inputs, then release the reset between clk edges
    {en, range_req, fast_req} = 3'b000;
    clock_periods(4, "reset, inputs defined");
    #(PERIOD / 3) rst_n = 1'b1;
    #1 check("reset released");
    clock_periods(8, "after release, idle");

    // Wake, go fast and change range
    {en, range_req, fast_req} = 3'b111;
    clock_periods(24, "after release, running");
    $display("after 24 periods running: pd %b range_x8 %b speed_fast %b valid %b range_tag %b",
             pd, range_x8, speed_fast, valid, range_tag);
    {en, range_req, fast_req} = 3'b000;
    clock_periods(8, "after release, powered down");

    // Assert the reset again while running, with the inputs unknown
    {en, range_req, fast_req} = 3'b111;
    clock_periods(24, "running again");
    {en, range_req, fast_req} = 3'bxxx;
    #(PERIOD / 5) rst_n = 1'b0;
    #1 check("reset asserted while running");
    clock_periods(4, "second reset, inputs unknown");

    $display("%0d checks", checks);
    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end

endmodule
