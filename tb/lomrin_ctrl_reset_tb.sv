`timescale 1ns / 1ps

module lomrin_ctrl_reset_tb;

  logic       clk = 1'b1;
  logic       rst_n;
  logic       pd = 1'b0;
  logic       comp = 1'b0;
  logic [5:0] code;
  logic       hs;
  logic       trk;
  logic       done;
  int         unknown_outputs = 0;
  int         samples = 0;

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

  always #250 clk = ~clk;

  // comparator toggles every cycle so that each trial bit takes both values
  always @(negedge clk) comp = ~comp;

  // sample the outputs every 50 ns once reset is asserted
  initial begin
    #2;
    forever begin
      samples++;
      // reduction xor, because $isunknown misreads a concatenation in this simulator
      if ((^{code, hs, trk, done}) === 1'bx) begin
        unknown_outputs++;
        $display("unknown output at %0t: code %b hs %b trk %b done %b", $time, code, hs, trk, done);
      end
      #50;
    end
  end

  // reset from an unknown start, no clock edge before the check
  initial begin
    #1 rst_n = 1'b0;
    #400 rst_n = 1'b1;
    #(40 * 500);
    pd = 1'b1;
    #1200 pd = 1'b0;
    #(20 * 500);
    rst_n = 1'b0;
    #100 rst_n = 1'b1;
    #(40 * 500);
    $display("samples = %0d", samples);
    $display("unknown_outputs = %0d", unknown_outputs);
    if (unknown_outputs != 0) $fatal(1, "unknown outputs after reset");
    $finish;
  end

endmodule
