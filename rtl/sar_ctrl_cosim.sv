`timescale 1ns / 1ps

// d_cosim takes one input and one output vector, first element first
module sar_ctrl_cosim (
    input  logic [3:0]  in,
    output logic [24:0] out
);

  logic       trk, cmp_clk, ref_en, done, ready;
  logic [9:0] d, code;

  sar_ctrl ctrl (
      .clk(in[3]), .pd(in[2]), .start(in[1]), .dec(in[0]),
      .trk, .d, .cmp_clk, .ref_en, .code, .done, .ready
  );

  assign out = {trk, d, cmp_clk, ref_en, code, done, ready};

endmodule
