`timescale 1ns / 1ps

module lomrin_ctrl_tb;

  localparam real PERIOD = 500.0;

  logic       clk_free = 1'b1;
  logic       pd_latched = 1'b0;
  logic       clk;
  logic       rst_n = 1'b1;
  logic       pd = 1'b0;
  logic       comp = 1'b0;
  logic [5:0] code;
  logic       hs;
  logic       trk;
  logic       done;

  int  passed = 0;
  int  failed = 0;
  int  seed = 11;
  real baseline = 0.0;
  real held = 0.0;
  int  pd_edges = 0;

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

  // free clock, high in phase 1
  always #(PERIOD / 2) clk_free = ~clk_free;

  // clock gate as in the phase generator: PD is taken while the clock is
  // high, so the gated clock parks high and never makes a short pulse
  always @* if (clk_free) pd_latched = pd;
  assign clk = clk_free | pd_latched;

  always @(posedge clk) if (pd) pd_edges++;

  // analog stand-in, in half steps of the array (H is half a step)
  function automatic real residual(input logic [5:0] value, input logic half);
    return baseline + 2.0 * value - 63.0 - (half ? 1.0 : 0.0);
  endfunction

  // The hold tracks in phase 2 while trk is high and the comparator strobes
  // at the falling edge. Its answer on a tracking hold is taken as random.
  always @(negedge clk) begin
    if (trk) begin
      held = residual(code, hs);
      comp = $random(seed);
    end else begin
      comp = held > 0.0;
    end
  end

  // power-down loses the held sample and the comparator latch
  always @(posedge pd) begin
    held = $random(seed) % 64;
    comp = $random(seed);
  end

  task automatic check(input bit condition, input string what);
    if (condition) begin
      passed++;
    end else begin
      failed++;
      $display("FAIL at %0t: %s (code %b hs %b trk %b done %b, baseline %0.2f)",
               $time, what, code, hs, trk, done, baseline);
    end
  endtask

  function automatic logic [5:0] expected_code(input real value);
    real trial;
    trial = $floor((64.0 - value) / 2.0);
    if (trial < 0.0) return 6'd0;
    if (trial > 63.0) return 6'd63;
    return 6'(int'(trial));
  endfunction

  // Check the outputs after each of edges first to last, counted from the
  // release of reset or power-down. A calibration waits on edges 1 to 16,
  // tests bit 5 on edges 17 and 18, bit 0 on edges 27 and 28, and is done on
  // edge 29. A resume is done on edge 17 with the kept code.
  task automatic expect_edges(input int first, input int last, input bit resume,
                              input logic [5:0] final_code);
    int bit_position;
    logic [5:0] upper_mask;
    logic [5:0] trial_code;
    for (int edge_number = first; edge_number <= last; edge_number++) begin
      @(posedge clk);
      #1;
      if (edge_number <= 16) begin
        check(!done && trk, $sformatf("edge %0d: waiting, done low and trk high", edge_number));
        if (resume)
          check(code == final_code && !hs, $sformatf("edge %0d: waiting with the kept code", edge_number));
        else
          check(code == 6'b100000 && hs, $sformatf("edge %0d: waiting with 100000 and hs", edge_number));
      end else if (resume || edge_number >= 29) begin
        check(done && trk && !hs, $sformatf("edge %0d: converting, done", edge_number));
        check(code == final_code, $sformatf("edge %0d: final code %b", edge_number, final_code));
      end else begin
        bit_position = 5 - (edge_number - 17) / 2;
        upper_mask = 6'b111111 << (bit_position + 1);
        trial_code = (final_code & upper_mask) | (6'b1 << bit_position);
        check(!done && hs, $sformatf("edge %0d: searching, done low and hs high", edge_number));
        check(code == trial_code, $sformatf("edge %0d: trial code %b", edge_number, trial_code));
        check(trk == ((edge_number - 17) % 2 == 0),
              $sformatf("edge %0d: trk high in the first cycle of a bit only", edge_number));
      end
    end
  endtask

  task automatic check_final(input logic [5:0] final_code);
    real remainder;
    remainder = residual(code, hs);
    check(code == final_code, $sformatf("final code %b", final_code));
    if (final_code != 6'd0 && final_code != 6'd63)
      check(remainder > -1.0 && remainder <= 1.0, $sformatf("residual %0.2f within half a step", remainder));
    if (baseline > 2.0) check(code < 6'd32, "positive baseline gives a code below 100000");
    if (baseline < -2.0) check(code >= 6'd32, "negative baseline gives a code from 100000");
  endtask

  task automatic reset_and_release(input real value);
    #1;
    rst_n = 1'b0;
    baseline = value;
    #3;
    check(code == 6'b100000 && hs && trk && !done, "reset state");
    @(negedge clk_free);
    #100;
    rst_n = 1'b1;
  endtask

  task automatic calibrate(input real value);
    logic [5:0] final_code;
    final_code = expected_code(value);
    reset_and_release(value);
    expect_edges(1, 32, 1'b0, final_code);
    check_final(final_code);
  endtask

  // Raise PD at an offset into the cycle that starts at the given edge,
  // hold it for a few cycles, and check that the sequence restarts or resumes.
  task automatic power_down(input int pd_edge, input real offset, input real release_offset,
                            input real value);
    logic [5:0] final_code;
    bit finished;
    final_code = expected_code(value);
    reset_and_release(value);
    expect_edges(1, pd_edge, 1'b0, final_code);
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
    expect_edges(1, finished ? 20 : 32, finished, final_code);
    check_final(final_code);
  endtask

  initial begin
    $timeformat(-9, 0, " ns", 0);

    // spread of baselines over the whole code range, both signs
    for (int i = 0; i <= 40; i++)
      calibrate(-70.3 + 3.53 * i);
    calibrate(-100.2);
    calibrate(100.2);
    calibrate(0.01);
    calibrate(-0.01);
    calibrate(1.99);
    calibrate(-1.99);

    // PD in each cycle of each bit, in either phase, released in either phase
    for (int pd_edge = 17; pd_edge <= 28; pd_edge++) begin
      power_down(pd_edge, 100.0, 0.0, 23.7);
      power_down(pd_edge, 100.0, 200.0, -3.3);
      power_down(pd_edge, 350.0, 0.0, -41.3);
      power_down(pd_edge, 350.0, 300.0, 61.7);
    end

    // PD while waiting and after done
    power_down(5, 120.0, 0.0, 8.6);
    power_down(16, 400.0, 0.0, -8.6);
    power_down(29, 100.0, 0.0, 55.1);
    power_down(30, 300.0, 300.0, -55.1);
    power_down(40, 200.0, 150.0, 0.3);

    // reset during the search and after done
    reset_and_release(12.4);
    expect_edges(1, 22, 1'b0, expected_code(12.4));
    #50;
    calibrate(-33.3);
    expect_edges(33, 40, 1'b0, expected_code(-33.3));
    calibrate(47.9);

    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0) $fatal(1, "lomrin_ctrl_tb failed");
    $finish;
  end

endmodule
