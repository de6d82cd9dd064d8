module sar_ctrl (
    input  logic       clk,
    input  logic       pd,
    input  logic       start,
    input  logic       dec,
    output logic       trk,
    output logic [9:0] d,
    output logic       cmp_clk,
    output logic       ref_en,
    output logic [9:0] code,
    output logic       done,
    output logic       ready
);

  // reset synchroniser: set at once by pd, released on the second edge
  logic [1:0] pd_sync;
  logic       rst;

  always_ff @(posedge clk or posedge pd) begin
    if (pd) pd_sync <= 2'b11;
    else    pd_sync <= {pd_sync[0], 1'b0};
  end

  assign rst    = pd_sync[1];
  assign ref_en = ~rst;

  // wake-up count, edges 3 to 8
  logic [2:0] wake_count;

  always_ff @(posedge clk or posedge rst) begin
    if (rst) begin
      wake_count <= 3'd0;
      ready      <= 1'b0;
    end else if (!ready) begin
      wake_count <= wake_count + 3'd1;
      ready      <= (wake_count == 3'd5);
    end
  end

  // sequencer: step counts edges from the one at which start was seen
  logic       busy;
  logic [3:0] step;
  logic       last_step;

  assign last_step = (step == 4'd15);

  always_ff @(posedge clk or posedge rst) begin
    if (rst) begin
      busy <= 1'b0;
      step <= 4'd0;
    end else if (busy && !last_step) begin
      step <= step + 4'd1;
    end else if (start && ready) begin
      busy <= 1'b1;
      step <= 4'd0;
    end else begin
      busy <= 1'b0;
    end
  end

  assign trk = ~busy | (step < 4'd3);

  // successive approximation register
  logic [3:0] bit_index;

  assign bit_index = 4'd12 - step;

  always_ff @(posedge clk or posedge rst) begin
    if (rst) begin
      d <= 10'd0;
    end else if (busy && step == 4'd2) begin
      d <= 10'b10_0000_0000;
    end else if (busy && step >= 4'd3 && step <= 4'd12) begin
      d[bit_index] <= ~dec;
      if (bit_index != 4'd0) d[bit_index - 4'd1] <= 1'b1;
    end
  end

  // comparator strobe: enabled for the ten bit cycles, fires while clk is low
  logic cmp_en;

  always_ff @(posedge clk or posedge rst) begin
    if (rst) cmp_en <= 1'b0;
    else     cmp_en <= busy && step >= 4'd2 && step <= 4'd11;
  end

  assign cmp_clk = cmp_en & ~clk;

  // output register
  always_ff @(posedge clk or posedge rst) begin
    if (rst) begin
      code <= 10'd0;
      done <= 1'b0;
    end else begin
      if (busy && step == 4'd13) code <= d;
      done <= busy && step == 4'd13;
    end
  end

endmodule
