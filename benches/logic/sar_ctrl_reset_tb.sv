`timescale 1ns / 1ps

module sar_ctrl_reset_tb;

  localparam real PERIOD = 250.0;
  localparam int  WIDTH = 26;

  logic       clk = 1'b0;
  logic       pd;
  logic       start = 1'b0;
  logic       dec = 1'b0;
  logic       trk, cmp_clk, ref_en, done, ready;
  logic [9:0] d, code;

  sar_ctrl dut (
      .clk(clk), .pd(pd), .start(start), .dec(dec),
      .trk(trk), .d(d), .cmp_clk(cmp_clk), .ref_en(ref_en),
      .code(code), .done(done), .ready(ready)
  );

  always #(PERIOD / 2) clk = ~clk;

  // a comparator that answers every strobe, so that the registers hold a mix of ones and zeros
  always @(posedge cmp_clk) dec <= #10 ~dec;

  // each output bit counts once in a case, however often it is seen unknown
  wire [WIDTH-1:0] outputs = {trk, d, cmp_clk, ref_en, code, done, ready};
  logic [WIDTH-1:0] unknown;
  int samples = 0;
  int unknown_outputs = 0;

  task automatic sample();
    samples++;
    for (int index = 0; index < WIDTH; index++)
      if (outputs[index] !== 1'b0 && outputs[index] !== 1'b1) unknown[index] = 1'b1;
  endtask

  task automatic close_case(input string name);
    int count;
    count = 0;
    for (int index = 0; index < WIDTH; index++) count += unknown[index];
    $display("reset case %s: %0d unknown output bits", name, count);
    unknown_outputs += count;
    unknown = '0;
  endtask

  // samples at both clock phases over a number of clocks
  task automatic sample_clocks(input int count);
    repeat (count) begin
      @(posedge clk);
      #2 sample();
      @(negedge clk);
      #2 sample();
    end
  endtask

  initial begin
    unknown = '0;

    // pd high from time zero
    pd = 1'b1;
    #1 sample();
    sample_clocks(6);
    close_case("pd from time zero");

    // pd raised after a wake-up and conversions, once in the middle of a conversion
    @(posedge clk);
    #20 pd = 1'b0;
    repeat (9) @(posedge clk);
    #5 start = 1'b1;
    repeat (24) @(posedge clk);
    #60 pd = 1'b1;
    #1 sample();
    #1 start = 1'b0;
    sample_clocks(6);
    close_case("pd after activity");

    $display("reset summary: samples %0d unknown_outputs %0d", samples, unknown_outputs);
    $finish;
  end

endmodule
