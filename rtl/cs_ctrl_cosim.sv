// cs_ctrl behind one input and one output vector, for ngspice's d_cosim

`timescale 1ns / 1ps

module cs_ctrl_cosim (
    input  wire [4:0] controls,
    output wire [4:0] states
);

  // d_cosim lists a vector's bits from the most significant one down
  cs_ctrl ctrl (
      .clk       (controls[4]),
      .rst_n     (controls[3]),
      .en        (controls[2]),
      .range_req (controls[1]),
      .fast_req  (controls[0]),
      .pd        (states[4]),
      .range_x8  (states[3]),
      .speed_fast(states[2]),
      .valid     (states[1]),
      .range_tag (states[0])
  );

endmodule
