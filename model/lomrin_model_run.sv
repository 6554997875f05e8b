`timescale 1ns / 1ps

module lomrin_model_run;

  localparam real PERIOD = 500.0;
  localparam real REST = 2.0e-12;
  localparam real SWING = 0.4e-12;
  localparam real PI = 3.14159265358979323846;

  logic       clk = 1'b1;
  logic       pd = 1'b0;
  logic [5:0] code = 6'b100000;
  logic       hs = 1'b0;
  logic       trk = 1'b1;
  real        csp = REST;
  real        csn = REST;
  real        vod;
  logic       comp;

  string parameters;
  string mode;
  string input_path;
  string output_path;
  int    output_file;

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

  // two conversions a point, the held value of the second
  task automatic run_points();
    int    points;
    int    fields;
    int    value;
    int    half;
    int    line_number;
    int    input_file;
    string line;
    string first;
    string extra;
    real   cap_p;
    real   cap_n;

    model.load_parameters(parameters, 1'b0);
    input_file = $fopen(input_path, "r");
    if (input_file == 0) $fatal(1, "lomrin_model_run: cannot open the point list '%s'", input_path);
    points = 0;
    line_number = 0;
    while ($fgets(line, input_file) > 0) begin
      line_number++;
      first = "";
      if ($sscanf(line, "%s", first) != 1 || first.len() == 0) continue;
      fields = $sscanf(line, "%g %g %d %d %s", cap_p, cap_n, value, half, extra);
      if (fields != 4 || value < 0 || value > 63 || half < 0 || half > 1)
        $fatal(1, "lomrin_model_run: %s line %0d: expected 'csp csn code hs', read '%s'",
               input_path, line_number, line);
      csp  = cap_p;
      csn  = cap_n;
      code = 6'(value);
      hs   = half[0];
      repeat (2) @(posedge clk);
      #1;
      $fdisplay(output_file, "%0d %.12e", points, vod);
      points++;
    end
    $fclose(input_file);
    $fdisplay(output_file, "points %0d", points);
  endtask

  // Antiphase sine about the rest value. The phase comes from the sample
  // index so that a long record stays coherent.
  task automatic run_sine();
    int samples;
    int periods;
    real phase;

    if (!$value$plusargs("samples=%d", samples) || samples < 16)
      $fatal(1, "lomrin_model_run: +samples=N is required");
    if (!$value$plusargs("periods=%d", periods) || periods < 1 || 2 * periods >= samples)
      $fatal(1, "lomrin_model_run: +periods=M below samples/2 is required");
    model.load_parameters(parameters, 1'b1);
    for (int n = 0; n < samples; n++) begin
      phase = 2.0 * PI * real'((longint'(n) * periods) % samples) / real'(samples);
      csp = REST + SWING * $sin(phase);
      csn = REST - SWING * $sin(phase);
      @(posedge clk);
      #1;
      $fdisplay(output_file, "%0d %.12e", n, vod);
    end
    $fdisplay(output_file, "points %0d", samples);
  endtask

  initial begin
    if (!$value$plusargs("params=%s", parameters))
      $fatal(1, "lomrin_model_run: +params=FILE is required");
    if (!$value$plusargs("mode=%s", mode))
      $fatal(1, "lomrin_model_run: +mode=points|sine is required");
    if (!$value$plusargs("out=%s", output_path))
      $fatal(1, "lomrin_model_run: +out=FILE is required");
    output_file = $fopen(output_path, "w");
    if (output_file == 0) $fatal(1, "lomrin_model_run: cannot write '%s'", output_path);

    // Icarus cannot take a string as a case expression
    if (mode == "points") begin
      if (!$value$plusargs("points=%s", input_path))
        $fatal(1, "lomrin_model_run: +points=FILE is required");
      run_points();
    end else if (mode == "sine") begin
      run_sine();
    end else begin
      $fatal(1, "lomrin_model_run: unknown mode '%s'", mode);
    end

    $fclose(output_file);
    $finish;
  end

endmodule
