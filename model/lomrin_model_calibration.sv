`timescale 1ns / 1ps

module lomrin_model_calibration;

  localparam real PERIOD = 500.0;
  localparam real REST = 2.0e-12;
  localparam int  CYCLE_LIMIT = 64;

  logic       clk = 1'b1;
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

  string parameters;
  string input_path;
  string output_path;

  lomrin_ctrl sequencer (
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

  always #(PERIOD / 2) clk = ~clk;

  // reset in phase 1, released in phase 2 as the calibrate bench does
  task automatic calibrate(input real baseline, output int cycles, output logic [5:0] final_code,
                           output real residual);
    csp = REST + baseline / 2.0;
    csn = REST - baseline / 2.0;
    @(posedge clk);
    #1 rst_n = 1'b0;
    @(negedge clk);
    #100 rst_n = 1'b1;
    cycles = -1;
    for (int edge_number = 1; edge_number <= CYCLE_LIMIT && cycles < 0; edge_number++) begin
      @(posedge clk);
      #1;
      if (done) cycles = edge_number;
    end
    // two conversions with the final code and H static
    repeat (2) @(posedge clk);
    #1;
    final_code = code;
    residual = vod;
  endtask

  initial begin
    int         input_file;
    int         output_file;
    int         line_number;
    int         count;
    int         cycles;
    string      line;
    string      first;
    string      extra;
    real        baseline;
    real        residual;
    logic [5:0] final_code;

    if (!$value$plusargs("params=%s", parameters))
      $fatal(1, "lomrin_model_calibration: +params=FILE is required");
    if (!$value$plusargs("baselines=%s", input_path))
      $fatal(1, "lomrin_model_calibration: +baselines=FILE is required");
    if (!$value$plusargs("out=%s", output_path))
      $fatal(1, "lomrin_model_calibration: +out=FILE is required");

    model.load_parameters(parameters, 1'b1);
    input_file = $fopen(input_path, "r");
    if (input_file == 0) $fatal(1, "lomrin_model_calibration: cannot open '%s'", input_path);
    output_file = $fopen(output_path, "w");
    if (output_file == 0) $fatal(1, "lomrin_model_calibration: cannot write '%s'", output_path);

    count = 0;
    line_number = 0;
    while ($fgets(line, input_file) > 0) begin
      line_number++;
      first = "";
      if ($sscanf(line, "%s", first) != 1 || first.len() == 0) continue;
      if ($sscanf(line, "%g %s", baseline, extra) != 1)
        $fatal(1, "lomrin_model_calibration: %s line %0d: expected one baseline in F, read '%s'",
               input_path, line_number, line);
      calibrate(baseline, cycles, final_code, residual);
      $fdisplay(output_file, "%0d %0d %0d %.12e", count, final_code, cycles, residual);
      count++;
    end
    $fclose(input_file);
    $fdisplay(output_file, "points %0d", count);
    $fclose(output_file);
    $finish;
  end

endmodule
