// Caesura-Shunt control logic

`timescale 1ns / 1ps

module cs_ctrl #(
    parameter int WAKE_PERIODS = 16
) (
    input  logic clk,
    input  logic rst_n,
    input  logic en,
    input  logic range_req,
    input  logic fast_req,
    output logic pd,
    output logic range_x8,
    output logic speed_fast,
    output logic valid,
    output logic range_tag
);

  localparam int COUNT_BITS = $clog2(WAKE_PERIODS + 1);

  logic [1:0] en_sync, range_sync, fast_sync;
  logic [COUNT_BITS-1:0] count;
  logic change;

  // The state moves at the falling edge of clk, which starts p2, so that valid and range_tag
  // hold steady for half a period on either side of the converter's read at the falling edge
  // of smp, a few ns after the rising edge of clk.

  // synchronise the requests
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      en_sync    <= '0;
      range_sync <= '0;
      fast_sync  <= '0;
    end else begin
      en_sync    <= {en_sync[0], en};
      range_sync <= {range_sync[0], range_req};
      fast_sync  <= {fast_sync[0], fast_req};
    end
  end

  // a wake, a power-down or a speed change restarts the count
  assign change = (en_sync[1] == pd) || (fast_sync[1] != speed_fast);

  // apply the mode and count the periods since its last change
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      pd         <= 1'b1;
      speed_fast <= 1'b0;
      count      <= '0;
      valid      <= 1'b0;
    end else if (change) begin
      pd         <= !en_sync[1];
      speed_fast <= fast_sync[1];
      count      <= '0;
      valid      <= 1'b0;
    end else if (!pd && count != COUNT_BITS'(WAKE_PERIODS)) begin
      count <= count + 1'b1;
      valid <= (count + 1'b1) == COUNT_BITS'(WAKE_PERIODS);
    end
  end

  // Change range at the rising edge, when cap_array's p1 latch opens, so that the latch
  // has the whole of p1 to take it.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) range_x8 <= 1'b0;
    else range_x8 <= range_sync[1];
  end

  // tag each sample with the range that the latch held in its p1
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) range_tag <= 1'b0;
    else range_tag <= range_x8;
  end

endmodule
