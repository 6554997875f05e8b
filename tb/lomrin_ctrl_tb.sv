`timescale 1ns / 1ps

module lomrin_ctrl_tb;

  localparam real PERIOD = 500.0;
  localparam real REST = 2.0e-12;
  localparam real PICO = 1.0e-12;
  localparam real SPAN = 0.8e-12;
  localparam int  CASE_COUNT = 4;
  localparam int  SWEEP_COUNT = 39;

  logic       clk_free = 1'b1;
  logic       pd_latched = 1'b0;
  logic       clk;
  logic       rst_n = 1'b1;
  logic       pd = 1'b0;
  logic       comp;
  logic [5:0] code;
  logic       hs;
  logic       trk;
  logic       done;
  real        csp = REST;
  real        csn = REST;
  real        vod;

  int         passed = 0;
  int         failed = 0;
  int         pd_edges = 0;
  real        baseline = 0.0;
  string      case_directory;
  string      case_name = "";
  logic [5:0] reference_code;

  // Icarus 13 crashes on a queue inside an automatic task, so the sweep
  // is kept in fixed arrays here
  real        baselines [0:SWEEP_COUNT-1];
  logic [5:0] codes [0:SWEEP_COUNT-1];

  string cases [0:CASE_COUNT-1] = '{
    "cap_low_offsets_both_positive.params",
    "cap_low_offsets_both_negative.params",
    "cap_high_amplifier_positive_comparator_negative.params",
    "cap_high_amplifier_negative_comparator_positive.params"
  };

  lomrin_ctrl dut (
    .clk  (clk),
    .rst_n(rst_n),
    .pd   (pd),
    .comp (comp),
    .code (code),
    .hs   (hs),
    .trk  (trk),
    .done (done)
  );

  lomrin_model model (
    .clk (clk),
    .pd  (pd),
    .code(code),
    .hs  (hs),
    .trk (trk),
    .csp (csp),
    .csn (csn),
    .vod (vod),
    .comp(comp)
  );

  // free clock, high in phase 1
  always #(PERIOD / 2) clk_free = ~clk_free;

  // clock gate as in the phase generator: PD is taken while the clock is
  // high, so the gated clock parks high and never makes a short pulse
  always @* if (clk_free) pd_latched = pd;
  assign clk = clk_free | pd_latched;

  always @(posedge clk) if (pd) pd_edges++;

  function automatic real magnitude(input real value);
    return value < 0.0 ? -value : value;
  endfunction

  task automatic check(input bit condition, input string what);
    if (condition) begin
      passed++;
    end else begin
      failed++;
      $display("FAIL at %0t, %s, baseline %0.3f pF: %s (code %b hs %b trk %b done %b)",
               $time, case_name, baseline / PICO, what, code, hs, trk, done);
    end
  endtask

  task automatic set_baseline(input real value);
    baseline = value;
    csp = REST + value / 2.0;
    csn = REST - value / 2.0;
  endtask

  // comparator input during the search, noise aside
  function automatic real trial_input(input logic [5:0] value);
    return model.final_value(csp, csn, value, 1'b1) + model.comp_offset;
  endfunction

  // The search leaves the residual within the larger of |step_h| and
  // |gap + step_h| of the comparator's threshold, gap being the largest step
  // between neighbouring codes (half a step with an exact H). The comparator
  // offset moves the threshold, and 5 sigma covers the noise of the last
  // decision and of the sample.
  function automatic real residual_band();
    real largest;
    real gap;
    real spread;
    largest = 0.0;
    for (int value = 0; value < 63; value++) begin
      gap = model.final_value(REST, REST, 6'(value + 1), 1'b0)
          - model.final_value(REST, REST, 6'(value), 1'b0);
      if (gap > largest) largest = gap;
    end
    spread = magnitude(model.step_h);
    if (magnitude(largest + model.step_h) > spread) spread = magnitude(largest + model.step_h);
    return spread + magnitude(model.comp_offset) + 5.0 * model.noise;
  endfunction

  // After each edge from first to last, counted from the release of reset or
  // power-down, the outputs are compared with a reference search that takes
  // the comparator's own answers. A calibration waits on edges 1 to 16, tries
  // bit 5 from edge 17 and decides it at edge 19, decides bit 0 at edge 29 and
  // is done from there. A resume is done from edge 17 with the kept code.
  task automatic expect_edges(input int first, input int last, input bit resume);
    int   bit_position;
    logic decision;
    for (int edge_number = first; edge_number <= last; edge_number++) begin
      @(posedge clk);
      decision = comp;
      #1;
      if (!resume && edge_number >= 19 && edge_number <= 29 && edge_number % 2 == 1) begin
        bit_position = 5 - (edge_number - 19) / 2;
        reference_code[bit_position] = ~decision;
        if (bit_position > 0) reference_code[bit_position - 1] = 1'b1;
      end
      if (edge_number <= 16) begin
        check(!done && trk, $sformatf("edge %0d: waiting, done low and trk high", edge_number));
        if (resume)
          check(code == reference_code && !hs, $sformatf("edge %0d: waiting with the kept code", edge_number));
        else
          check(code == 6'b100000 && hs, $sformatf("edge %0d: waiting with 100000 and hs", edge_number));
      end else if (resume || edge_number >= 29) begin
        check(done && trk && !hs, $sformatf("edge %0d: converting, done", edge_number));
        check(code == reference_code, $sformatf("edge %0d: final code %b", edge_number, reference_code));
      end else begin
        check(!done && hs, $sformatf("edge %0d: searching, done low and hs high", edge_number));
        check(code == reference_code, $sformatf("edge %0d: trial code %b", edge_number, reference_code));
        check(trk == ((edge_number - 17) % 2 == 0),
              $sformatf("edge %0d: trk high in the first cycle of a bit only", edge_number));
      end
    end
  endtask

  // The held sample after the last expected edge is a conversion with the
  // final code and H static. Within the array's reach it must lie within the
  // band, and a baseline beyond the reach must end on the end code.
  task automatic check_final(output logic [5:0] final_code);
    real band;
    real margin;
    bit  beyond;
    final_code = code;
    band = residual_band();
    margin = 5.0 * model.noise;
    beyond = (code == 6'd0 && trial_input(6'd0) > -margin)
          || (code == 6'd63 && trial_input(6'd63) <= margin);
    if (magnitude(baseline) <= SPAN + 1.0e-18 || !beyond)
      check(magnitude(vod) <= band,
            $sformatf("residual %0.2f mV within %0.2f mV", vod * 1.0e3, band * 1.0e3));
    if (trial_input(6'b100000) > margin)
      check(code < 6'd32, "positive comparator input gives a code below 100000");
    if (trial_input(6'b100000) < -margin)
      check(code >= 6'd32, "negative comparator input gives a code from 100000");
    $display("%s baseline %0.3f pF code %0d residual %0.3f mV", case_name, baseline / PICO, code, vod * 1.0e3);
  endtask

  task automatic reset_and_release(input real value);
    #1;
    rst_n = 1'b0;
    set_baseline(value);
    #3;
    check(code == 6'b100000 && hs && trk && !done, "reset state");
    reference_code = 6'b100000;
    @(negedge clk_free);
    #100;
    rst_n = 1'b1;
  endtask

  task automatic calibrate(input real value, output logic [5:0] final_code);
    reset_and_release(value);
    expect_edges(1, 32, 1'b0);
    check_final(final_code);
  endtask

  // Raise PD at an offset into the cycle that starts at the given edge,
  // hold it for a few cycles, and check that the sequence restarts or resumes.
  task automatic power_down(input int pd_edge, input real offset, input real release_offset,
                            input real value);
    logic [5:0] final_code;
    bit finished;
    reset_and_release(value);
    expect_edges(1, pd_edge, 1'b0);
    #(offset - 1.0);
    pd_edges = 0;
    pd = 1'b1;
    #1;
    check(!done, $sformatf("PD at edge %0d + %0.0f ns: done low at once", pd_edge, offset));
    finished = pd_edge >= 29;
    #(3 * PERIOD + release_offset);
    check(clk, "clock parked high in power-down");
    check(pd_edges <= 1 && (offset < PERIOD / 2 ? pd_edges == 0 : 1'b1),
          $sformatf("%0d clock edges in power-down", pd_edges));
    pd = 1'b0;
    if (!finished) reference_code = 6'b100000;
    expect_edges(1, finished ? 20 : 32, finished);
    check_final(final_code);
  endtask

  task automatic run_case(input string name);
    int         count;
    logic [5:0] final_code;

    case_name = name;
    model.load_parameters({case_directory, "/", name}, 1'b1);

    // baselines over the whole range and a little beyond, ascending
    count = 0;
    baselines[count++] = -0.9e-12;
    baselines[count++] = -0.85e-12;
    for (int i = 0; i <= 32; i++) begin
      baselines[count++] = -SPAN + i * 0.05e-12;
      if (i == 15) baselines[count++] = -0.01e-12;
      if (i == 16) baselines[count++] = 0.01e-12;
    end
    baselines[count++] = 0.85e-12;
    baselines[count++] = 0.9e-12;
    if (count != SWEEP_COUNT) $fatal(1, "lomrin_ctrl_tb: %0d baselines in a sweep of %0d", count, SWEEP_COUNT);
    for (int i = 0; i < SWEEP_COUNT; i++) begin
      calibrate(baselines[i], final_code);
      codes[i] = final_code;
    end

    // a higher baseline never gives a higher code
    for (int i = 1; i < SWEEP_COUNT; i++) begin
      set_baseline(baselines[i]);
      check(codes[i] <= codes[i - 1],
            $sformatf("code %0d not above %0d at %0.3f pF", codes[i], codes[i - 1], baselines[i - 1] / PICO));
    end

    // PD in each cycle of each bit, in either phase, released in either phase
    for (int pd_edge = 17; pd_edge <= 28; pd_edge++) begin
      power_down(pd_edge, 100.0, 0.0, 0.27e-12);
      power_down(pd_edge, 100.0, 200.0, -0.04e-12);
      power_down(pd_edge, 350.0, 0.0, -0.47e-12);
      power_down(pd_edge, 350.0, 300.0, 0.71e-12);
    end

    // PD while waiting and after done
    power_down(5, 120.0, 0.0, 0.11e-12);
    power_down(16, 400.0, 0.0, -0.11e-12);
    power_down(29, 100.0, 0.0, 0.63e-12);
    power_down(30, 300.0, 300.0, -0.63e-12);
    power_down(40, 200.0, 150.0, 0.003e-12);

    // reset during the search and after done
    reset_and_release(0.17e-12);
    expect_edges(1, 22, 1'b0);
    #50;
    calibrate(-0.41e-12, final_code);
    expect_edges(33, 40, 1'b0);
    calibrate(0.59e-12, final_code);
  endtask

  initial begin
    $timeformat(-9, 0, " ns", 0);
    if (!$value$plusargs("cases=%s", case_directory))
      $fatal(1, "lomrin_ctrl_tb: +cases=DIRECTORY of the parameter sets is required");

    foreach (cases[i]) run_case(cases[i]);

    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0) $fatal(1, "lomrin_ctrl_tb failed");
    $finish;
  end

endmodule
