`timescale 1ns / 1ps

module sar_ctrl_tb;

  localparam real PERIOD   = 250.0;
  localparam real VREF     = 0.9;
  localparam real LSB      = VREF / 1024.0;
  localparam real RECOVERY = 0.5;
  localparam real DECISION = 10.0;
  localparam real INPUT_DELAY = 5.0;
  localparam int  RANDOM_CONVERSIONS = 300;
  localparam int  BURST = 24;

  logic       clk = 1'b0;
  logic       pd = 1'b1;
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

  // check accounting
  int checks = 0;
  int failures = 0;

  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      if (failures <= 40) $display("FAIL at %0.3f ns: %s", $realtime, what);
    end
  endtask

  function automatic real dac_voltage(input logic [9:0] word);
    return VREF * word / 1024.0;
  endfunction

  function automatic int ideal_code(input real voltage);
    if (voltage < LSB) return 0;
    if (voltage >= 1023.0 * LSB) return 1023;
    return $rtoi(voltage / LSB);
  endfunction

  // analog part
  // X - Y is the dac voltage less the input held at trk's fall, so dec is high when the trial is too high.
  real vin = 0.0;
  real vin_held = 0.0;

  always @(negedge trk) vin_held = vin;

  always @(posedge cmp_clk) dec <= #(DECISION) (dac_voltage(d) > vin_held);

  // reference model, written from the sequence tables
  real        pd_fall_time = 0.0;
  int         wake_edges = 0;
  int         step = -1;
  logic [9:0] model_d = 10'd0;
  logic [9:0] model_code = 10'd0;
  logic       model_done = 1'b0;
  logic       model_cmp_en = 1'b0;
  real        model_vin = 0.0;

  wire model_trk    = step < 3;
  wire model_ready  = wake_edges >= 8;
  wire model_ref_en = wake_edges >= 2;

  always @(posedge pd) begin
    wake_edges   = 0;
    step         = -1;
    model_d      = 10'd0;
    model_code   = 10'd0;
    model_done   = 1'b0;
    model_cmp_en = 1'b0;
  end

  always @(negedge pd) pd_fall_time = $realtime;

  always @(posedge clk) begin
    if (!pd && $realtime - pd_fall_time >= RECOVERY) begin
      if (step >= 0 && step < 15) step = step + 1;
      else if (model_ready && start) step = 0;
      else step = -1;
      if (wake_edges < 8) wake_edges = wake_edges + 1;

      if (step == 3) begin
        model_vin = vin;
        model_d   = 10'b10_0000_0000;
      end else if (step >= 4 && step <= 13) begin
        model_d[13 - step] = !(dac_voltage(model_d) > model_vin);
        if (step < 13) model_d[12 - step] = 1'b1;
      end
      if (step == 14) model_code = model_d;
      model_done   = step == 14;
      model_cmp_en = step >= 3 && step <= 12;
    end
  end

  // every output against the model after each edge
  int         edge_number = 0;
  int         edges_since_pd = 0;
  int         start_edge = -1;
  int         conversions = 0;
  logic       trk_before = 1'b1, done_before = 1'b0, ready_before = 1'b0;
  logic [9:0] code_before = 10'd0;
  real        done_rise = 0.0;
  real        pd_rise_time = -1.0;
  real        expected_vin [$];

  always @(posedge clk) begin
    edge_number++;
    if (!pd && $realtime - pd_fall_time >= RECOVERY) edges_since_pd++;
    #2;
    check(trk === model_trk, $sformatf("trk %b, model %b", trk, model_trk));
    check(d === model_d, $sformatf("d %h, model %h", d, model_d));
    check(ref_en === model_ref_en, $sformatf("ref_en %b, model %b", ref_en, model_ref_en));
    check(ready === model_ready, $sformatf("ready %b, model %b", ready, model_ready));
    check(done === model_done, $sformatf("done %b, model %b", done, model_done));
    check(code === model_code, $sformatf("code %0d, model %0d", code, model_code));
    check(cmp_clk === 1'b0, $sformatf("cmp_clk %b while clk is high", cmp_clk));

    // sequence, counted from the edge at which start was seen
    if (ready && !ready_before)
      check(edges_since_pd == 8, $sformatf("ready rose on edge %0d after pd fell", edges_since_pd));
    if (!trk && trk_before)
      check(start_edge >= 0 && edge_number - start_edge == 3,
            $sformatf("trk fell %0d edges after start was seen", edge_number - start_edge));
    if (done && !done_before) begin
      done_rise = $realtime;
      check(start_edge >= 0 && edge_number - start_edge == 14,
            $sformatf("done rose %0d edges after start was seen", edge_number - start_edge));
    end
    if (!done && done_before)
      check($realtime - done_rise == PERIOD, $sformatf("done was high for %0.3f ns", $realtime - done_rise));
    if (code !== code_before)
      check(done && !done_before, "code changed without a rising done");
    if (trk && !trk_before)
      check(start_edge >= 0 && edge_number - start_edge == 16,
            $sformatf("trk rose %0d edges after start was seen", edge_number - start_edge));
    if (step == 0) start_edge = edge_number;
    if (step == 3) expected_vin.push_back(model_vin);

    trk_before  = trk;
    done_before = done;
    ready_before = ready;
    code_before = code;
  end

  always @(negedge clk) begin
    #2;
    check(cmp_clk === model_cmp_en, $sformatf("cmp_clk %b, model %b", cmp_clk, model_cmp_en));
  end

  // every code against the ideal quantiser at the voltage sampled
  always @(posedge done) begin
    #1;
    conversions++;
    if (expected_vin.size() == 0) begin
      check(1'b0, "done rose with no conversion sampled");
    end else begin
      real sampled;
      sampled = expected_vin.pop_front();
      check(code == ideal_code(sampled),
            $sformatf("code %0d at %0.6f V, ideal %0d", code, sampled, ideal_code(sampled)));
    end
  end

  // outputs other than cmp_clk move only at a rising edge or when pd rises
  function automatic bit at_rising_edge();
    return $rtoi($realtime * 1000.0) % $rtoi(PERIOD * 1000.0) == $rtoi(PERIOD * 500.0);
  endfunction

  always @(trk, d, code, done, ready, ref_en) begin
    if ($realtime > 0.0)
      check(at_rising_edge() || $realtime == pd_rise_time, "an output moved between a clock edge and pd's rise");
  end

  always @(posedge pd) begin
    edges_since_pd = 0;
    start_edge = -1;
    expected_vin.delete();
    #1;
    check(trk === 1'b1 && d === 10'd0 && cmp_clk === 1'b0 && ref_en === 1'b0 && code === 10'd0
          && done === 1'b0 && ready === 1'b0, "outputs not at their power-down levels");
    trk_before  = trk;
    done_before = done;
    ready_before = ready;
    code_before = code;
  end

  // stimulus
  integer seed = 20261226;

  function automatic real random_unit();
    return ($unsigned($random(seed)) % 1000000) / 1000000.0;
  endfunction

  function automatic real random_level();
    int level;
    level = $unsigned($random(seed)) % 1024;
    return (level + 0.05 + 0.9 * random_unit()) * LSB;
  endfunction

  task automatic wait_edges(input int count);
    repeat (count) @(posedge clk);
    #(INPUT_DELAY);
  endtask

  // pd falls the given time before a rising edge, then the bench waits for ready
  task automatic wake(input real lead);
    @(posedge clk);
    #(PERIOD - lead);
    pd = 1'b0;
    wait_edges(9);
    check(ready === 1'b1, "ready still low 9 edges after pd fell");
  endtask

  task automatic power_down(input real phase);
    @(posedge clk);
    #(phase);
    pd_rise_time = $realtime;
    pd = 1'b1;
    wait_edges(2);
  endtask

  task automatic convert(input real level);
    vin = level;
    start = 1'b1;
    wait_edges(1);
    start = 1'b0;
    wait_edges(16);
  endtask

  // pd leads its edge by at least the recovery time. The RTL has none, so Icarus would count a closer edge,
  // which the pin table leaves uncounted.
  real sweep_leads [] = '{0.5, 0.6, 1.0, 2.0, 5.0, 20.0, 62.5, 124.0, 125.0, 126.0, 187.5, 230.0, 249.0, 249.9};
  real end_levels [] = '{0.0, -0.02, 0.3 * LSB, 0.99 * LSB, 1.01 * LSB, 511.5 * LSB, 512.5 * LSB,
                        1022.5 * LSB, 1023.01 * LSB, 1023.99 * LSB, VREF, VREF + 0.02};

  initial begin
    wait_edges(3);

    // wake-up at a sweep of phases of pd against the clock
    foreach (sweep_leads[index]) begin
      wake(sweep_leads[index]);
      convert(random_level());
      power_down(PERIOD * random_unit());
    end
    repeat (12) begin
      wake(RECOVERY + (PERIOD - RECOVERY) * random_unit());
      convert(random_level());
      power_down(PERIOD * random_unit());
    end

    // both ends of the range
    wake(1.0);
    foreach (end_levels[index]) convert(end_levels[index]);

    // seeded random levels, with idle clocks between conversions
    repeat (RANDOM_CONVERSIONS) begin
      convert(random_level());
      wait_edges($unsigned($random(seed)) % 3);
    end

    // start held high, with a new level after each sampling instant
    vin = random_level();
    start = 1'b1;
    repeat (BURST) begin
      @(negedge trk);
      #(PERIOD);
      vin = random_level();
    end
    @(posedge done);
    #(INPUT_DELAY);
    start = 1'b0;
    wait_edges(4);

    // start held high through the wake-up
    power_down(10.0);
    start = 1'b1;
    wake(3.0);
    wait_edges(20);
    start = 1'b0;
    wait_edges(32);

    // pd in the middle of a conversion, then a valid first code after the wake-up
    for (int stop = 1; stop < 16; stop++) begin
      vin = random_level();
      start = 1'b1;
      wait_edges(1);
      start = 1'b0;
      repeat (stop - 1) @(posedge clk);
      power_down(PERIOD * random_unit());
      wake(RECOVERY + (PERIOD - RECOVERY) * random_unit());
      convert(random_level());
    end

    $display("logic summary: conversions %0d checks %0d failures %0d", conversions, checks, failures);
    $finish;
  end

  initial begin
    #(PERIOD * 100000);
    $display("logic watchdog: the stimulus did not finish");
    $finish;
  end

endmodule
