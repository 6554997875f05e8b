`timescale 1ns / 1ps

module lomrin_model (
  input  logic       clk,
  input  logic       pd,
  input  logic [5:0] code,
  input  logic       hs,
  input  logic       trk,
  input  real        csp,
  input  real        csn,
  output real        vod,
  output logic       comp
);

  localparam int NOISE_SEED = 20231;
  localparam int LOSS_SEED  = 4099;
  localparam int PARAMETER_COUNT = 17;

  // corner parameters, SI units
  real vexc;
  real cf;
  real cref_p;
  real cref_n;
  real gain_error;
  real offset;
  real step [0:5];
  real step_h;
  real slew;
  real tau;
  real noise;
  real comp_offset;

  bit  loaded = 1'b0;
  bit  noise_enabled = 1'b0;
  int  noise_seed = NOISE_SEED;
  int  loss_seed = LOSS_SEED;

  // conversion in progress
  real     target = 0.0;
  realtime phase2_start = 0.0;
  bit      tracking = 1'b0;

  initial begin
    vod  = 0.0;
    comp = 1'b0;
  end

  // held output at the end of a settled conversion, noise aside
  function real final_value(input real cap_p, input real cap_n,
                            input logic [5:0] value, input logic half);
    real result;
    result = offset + (1.0 - gain_error) * vexc * ((cap_p - cap_n) - (cref_p - cref_n)) / cf;
    // array against its reference code 100000
    result += (value[5] - 1.0) * step[5] + value[4] * step[4] + value[3] * step[3]
            + value[2] * step[2] + value[1] * step[1] + value[0] * step[0];
    if (half) result += step_h;
    return result;
  endfunction

  // slew, then linear settling, from the auto-zero level 0 V
  function real settling(input real goal, input real elapsed);
    real knee;
    real direction;
    real slew_time;
    knee = slew * tau;
    if (goal == 0.0) return 0.0;
    direction = goal > 0.0 ? 1.0 : -1.0;
    if (direction * goal <= knee) return goal * (1.0 - $exp(-elapsed / tau));
    slew_time = (direction * goal - knee) / slew;
    if (elapsed <= slew_time) return direction * slew * elapsed;
    return goal - direction * knee * $exp(-(elapsed - slew_time) / tau);
  endfunction

  function real gaussian();
    return real'($dist_normal(noise_seed, 0, 1000000)) * 1.0e-6;
  endfunction

  function real lost_sample();
    return real'($dist_uniform(loss_seed, -600000, 600000)) * 1.0e-6;
  endfunction

  // comparator strobe, then amplification
  always @(negedge clk) begin
    if (!loaded) $fatal(1, "lomrin_model: clocked before a parameter file was loaded");
    if (pd) begin
      comp = $dist_uniform(loss_seed, 0, 1) != 0;
      tracking = 1'b0;
    end else if ((^{code, hs, trk}) === 1'bx) begin
      $display("lomrin_model: unknown code, hs or trk at %0t", $realtime);
      comp = 1'bx;
      tracking = 1'b0;
    end else begin
      comp = vod + comp_offset > 0.0;
      tracking = trk;
      target = final_value(csp, csn, code, hs);
      phase2_start = $realtime;
    end
  end

  // hold freezes at the rising edge
  always @(posedge clk) begin
    if (tracking && !pd) begin
      // $realtime counts in the 1 ns time unit
      vod = settling(target, ($realtime - phase2_start) * 1.0e-9);
      if (noise_enabled) vod += noise * gaussian();
    end
    tracking = 1'b0;
  end

  // power-down loses the held sample and the comparator latch
  always @(posedge pd) begin
    vod = lost_sample();
    comp = $dist_uniform(loss_seed, 0, 1) != 0;
    tracking = 1'b0;
  end

  function automatic bit is_digit(input byte character);
    return character >= "0" && character <= "9";
  endfunction

  // plain decimal or exponent notation, nothing after it
  function automatic bit is_number(input string text);
    int position;
    int digits;
    int exponent_digits;
    position = 0;
    digits = 0;
    if (position < text.len() && (text[position] == "+" || text[position] == "-")) position++;
    while (position < text.len() && is_digit(text[position])) begin
      position++;
      digits++;
    end
    if (position < text.len() && text[position] == ".") begin
      position++;
      while (position < text.len() && is_digit(text[position])) begin
        position++;
        digits++;
      end
    end
    if (digits == 0) return 1'b0;
    if (position < text.len() && (text[position] == "e" || text[position] == "E")) begin
      position++;
      if (position < text.len() && (text[position] == "+" || text[position] == "-")) position++;
      exponent_digits = 0;
      while (position < text.len() && is_digit(text[position])) begin
        position++;
        exponent_digits++;
      end
      if (exponent_digits == 0) return 1'b0;
    end
    return position == text.len();
  endfunction

  function automatic string parameter_name(input int index);
    case (index)
      0:  return "vexc";
      1:  return "cf";
      2:  return "cref_p";
      3:  return "cref_n";
      4:  return "gain_error";
      5:  return "offset";
      6:  return "step0";
      7:  return "step1";
      8:  return "step2";
      9:  return "step3";
      10: return "step4";
      11: return "step5";
      12: return "step_h";
      13: return "slew";
      14: return "tau";
      15: return "noise";
      default: return "comp_offset";
    endcase
  endfunction

  function automatic int parameter_index(input string name);
    for (int i = 0; i < PARAMETER_COUNT; i++)
      if (parameter_name(i) == name) return i;
    return -1;
  endfunction

  // Every entry is required and any fault stops the simulation, so that a
  // run never goes on with the values of an earlier file.
  task automatic load_parameters(input string path, input bit with_noise);
    int    file;
    int    line_number;
    int    fields;
    int    index;
    string line;
    string name;
    string text;
    string extra;
    string first;
    real   values [0:PARAMETER_COUNT-1];
    bit    seen [0:PARAMETER_COUNT-1];

    loaded = 1'b0;
    for (int i = 0; i < PARAMETER_COUNT; i++) seen[i] = 1'b0;

    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "lomrin_model: cannot open the parameter file '%s'", path);

    line_number = 0;
    while ($fgets(line, file) > 0) begin
      line_number++;
      first = "";
      if ($sscanf(line, "%s", first) != 1 || first.len() == 0) continue;
      if (first[0] == "#") continue;
      fields = $sscanf(line, "%s %s %s", name, text, extra);
      if (fields != 2)
        $fatal(1, "lomrin_model: %s line %0d: expected 'name value', read '%s'", path, line_number, line);
      index = parameter_index(name);
      if (index < 0)
        $fatal(1, "lomrin_model: %s line %0d: unknown parameter '%s'", path, line_number, name);
      if (seen[index])
        $fatal(1, "lomrin_model: %s line %0d: '%s' given twice", path, line_number, name);
      if (!is_number(text))
        $fatal(1, "lomrin_model: %s line %0d: '%s' is not a number in SI units", path, line_number, text);
      values[index] = text.atoreal();
      seen[index] = 1'b1;
    end
    $fclose(file);

    for (int i = 0; i < PARAMETER_COUNT; i++)
      if (!seen[i]) $fatal(1, "lomrin_model: %s: '%s' is missing", path, parameter_name(i));

    vexc        = values[0];
    cf          = values[1];
    cref_p      = values[2];
    cref_n      = values[3];
    gain_error  = values[4];
    offset      = values[5];
    for (int i = 0; i < 6; i++) step[i] = values[6 + i];
    step_h      = values[12];
    slew        = values[13];
    tau         = values[14];
    noise       = values[15];
    comp_offset = values[16];

    if (!(vexc > 0.0)) $fatal(1, "lomrin_model: %s: vexc must be positive", path);
    if (!(cf > 0.0))   $fatal(1, "lomrin_model: %s: cf must be positive", path);
    if (!(slew > 0.0)) $fatal(1, "lomrin_model: %s: slew must be positive", path);
    if (!(tau > 0.0))  $fatal(1, "lomrin_model: %s: tau must be positive", path);
    if (noise < 0.0)   $fatal(1, "lomrin_model: %s: noise must not be negative", path);

    noise_enabled = with_noise;
    noise_seed    = NOISE_SEED;
    loss_seed     = LOSS_SEED;
    tracking      = 1'b0;
    loaded        = 1'b1;
  endtask

endmodule
