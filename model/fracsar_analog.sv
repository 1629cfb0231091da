// Real-number sampler, capacitor DAC with trim and dither, and noisy comparator of fracresidue_sar.
`timescale 1ns / 1ps

module fracsar_analog (
  input  logic       clk,
  input  real        vin,        // differential input (V)
  input  logic       sample,
  input  logic       cmp_en,
  input  logic       test_mode,
  input  logic       pd,
  input  logic [9:0] dp,
  input  logic [9:0] dn,
  input  logic       ep,
  input  logic       en,
  input  logic [5:0] trim_p,
  input  logic [5:0] trim_n,
  input  logic       dither_p,
  input  logic       dither_n,
  output logic       comp,
  output real        held        // held input in LSB from mid-scale, distortion included
);

  localparam real LSB        = 3.0 / 1024;
  localparam real FULL_SCALE = 1.5;   // differential peak (V)
  localparam real DEVIATION  = 1.0e6;

  // PARAMETERS
  // Read from the file named by +params=FILE, one "name value" pair a line. Weights are in
  // units of the array's mean sampled unit, one side each. A file must give every parameter
  // exactly once: a missing one stops the run rather than keeping a value. Without a file
  // the model is the ideal silent converter, for the benches that set their own values
  // (logic_tb, reset_tb, noise_tb); model_tb requires a file.
  real sigma;           // comparator noise (LSB)
  real offset;          // comparator offset (LSB), positive raises the code
  real ktc;             // sampled noise (LSB rms)
  real distortion2;     // held = u + distortion2 u^2 + distortion3 u^3, u = vin / FULL_SCALE
  real distortion3;
  real weight_p [0:9];
  real weight_n [0:9];
  real weight_pe, weight_ne;
  real trim_weight_p [0:5];
  real trim_weight_n [0:5];
  real dither_weight_p, dither_weight_n;
  real sampled_gain;    // sampled groups against the ideal 1024 units a side
  integer seed;
  logic noise_on;

  // GAUSSIAN DRAW
  // Icarus takes the deviation of $dist_normal as an integer and returns an integer, so the
  // draw is made at a deviation of 10^6 and scaled as a real.
  function automatic real gaussian(input real deviation);
    integer draw;
    draw = $dist_normal(seed, 0, 1000000);
    gaussian = deviation * draw / DEVIATION;
  endfunction

  // every name a file must give, as python/fracsar/model.py's parameter_names() lists them
  localparam integer PARAMETERS = 7 + 2 * (10 + 1 + 6 + 1);
  string  parameter_names [0:PARAMETERS-1];
  logic   parameter_given [0:PARAMETERS-1];

  task automatic list_parameters;
    integer index;
    string sides [0:1];
    string scalars [0:6];
    sides = '{"p", "n"};
    scalars = '{"sigma", "offset", "ktc", "distortion2", "distortion3", "seed", "noise"};
    index = 0;
    foreach (scalars[entry]) begin
      parameter_names[index] = scalars[entry];
      index++;
    end
    foreach (sides[side]) begin
      for (int bit_index = 0; bit_index < 10; bit_index++) begin
        parameter_names[index] = $sformatf("weight_%s%0d", sides[side], bit_index);
        index++;
      end
      parameter_names[index] = $sformatf("weight_%se", sides[side]);
      index++;
      for (int bit_index = 0; bit_index < 6; bit_index++) begin
        parameter_names[index] = $sformatf("trim_weight_%s%0d", sides[side], bit_index);
        index++;
      end
      parameter_names[index] = $sformatf("dither_weight_%s", sides[side]);
      index++;
    end
    if (index != PARAMETERS) $fatal(1, "fracsar_analog: %0d parameter names listed, %0d expected", index, PARAMETERS);
    foreach (parameter_given[entry]) parameter_given[entry] = 1'b0;
  endtask

  task automatic mark(input string path, input string name);
    integer found;
    found = -1;
    foreach (parameter_names[entry]) if (parameter_names[entry] == name) found = entry;
    if (found < 0) $fatal(1, "fracsar_analog: unknown parameter %s in %s", name, path);
    if (parameter_given[found]) $fatal(1, "fracsar_analog: parameter %s is given twice in %s", name, path);
    parameter_given[found] = 1'b1;
  endtask

  task automatic load(input string path);
    integer file, count;
    string name;
    real value;
    list_parameters;
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "fracsar_analog: cannot open %s", path);
    while (!$feof(file)) begin
      count = $fscanf(file, "%s %f\n", name, value);
      if (count == 2) begin
        mark(path, name);
        set(name, value);
      end
      else if (count > 0 || !$feof(file)) $fatal(1, "fracsar_analog: unreadable line in %s", path);
    end
    $fclose(file);
    foreach (parameter_names[entry])
      if (!parameter_given[entry]) $fatal(1, "fracsar_analog: %s lacks parameter %s", path, parameter_names[entry]);
  endtask

  task automatic set(input string name, input real value);
    integer index;
    if (name == "sigma") sigma = value;
    else if (name == "offset") offset = value;
    else if (name == "ktc") ktc = value;
    else if (name == "distortion2") distortion2 = value;
    else if (name == "distortion3") distortion3 = value;
    else if (name == "seed") seed = $rtoi(value);
    else if (name == "noise") noise_on = value != 0.0;
    else if (name == "weight_pe") weight_pe = value;
    else if (name == "weight_ne") weight_ne = value;
    else if (name == "dither_weight_p") dither_weight_p = value;
    else if (name == "dither_weight_n") dither_weight_n = value;
    else if ($sscanf(name, "weight_p%d", index) == 1 && index >= 0 && index <= 9) weight_p[index] = value;
    else if ($sscanf(name, "weight_n%d", index) == 1 && index >= 0 && index <= 9) weight_n[index] = value;
    else if ($sscanf(name, "trim_weight_p%d", index) == 1 && index >= 0 && index <= 5) trim_weight_p[index] = value;
    else if ($sscanf(name, "trim_weight_n%d", index) == 1 && index >= 0 && index <= 5) trim_weight_n[index] = value;
    else $fatal(1, "fracsar_analog: unknown parameter %s", name);
  endtask

  // IDEAL ARRAY, SILENT COMPARATOR
  // only when no file is named; a file sets every value itself
  task automatic ideal;
    sigma = 0.0;
    offset = 0.0;
    ktc = 0.0;
    distortion2 = 0.0;
    distortion3 = 0.0;
    seed = 1;
    noise_on = 1'b0;
    for (int bit_index = 0; bit_index < 10; bit_index++) begin
      weight_p[bit_index] = 2.0 ** bit_index;
      weight_n[bit_index] = 2.0 ** bit_index;
    end
    for (int bit_index = 0; bit_index < 6; bit_index++) begin
      trim_weight_p[bit_index] = 2.0 ** bit_index;
      trim_weight_n[bit_index] = 2.0 ** bit_index;
    end
    weight_pe = 1.0;
    weight_ne = 1.0;
    dither_weight_p = 1.0;
    dither_weight_n = 1.0;
  endtask

  initial begin
    string path;
    if ($value$plusargs("params=%s", path)) load(path);
    else ideal;
    sampled_gain = 0.0;
    for (int bit_index = 0; bit_index < 10; bit_index++)
      sampled_gain += (weight_p[bit_index] + weight_n[bit_index]) / 2048.0;
    sampled_gain += (weight_pe + weight_ne) / 2048.0;
  end

  // SAMPLER
  // The top plates open as SAMPLE falls. On the TEST path the bottom plates hold trial 512
  // with E at rest while the top plates are reset, so exactly zero is held.
  real u;

  always @(negedge sample) begin
    u = vin / FULL_SCALE;
    if (test_mode) held = 0.0;
    else           held = 512.0 * sampled_gain * (u + distortion2 * u * u + distortion3 * u * u * u);
    if (noise_on) held += gaussian(ktc);
  end

  // DAC
  // Each unit moved from VREFN to VREFP on one side moves the difference of the top plates
  // by half an LSB. Levels are taken from mid-scale.
  function automatic real level();
    real total;
    total = 0.0;
    for (int bit_index = 0; bit_index < 10; bit_index++)
      total += 0.5 * (weight_p[bit_index] * (dp[bit_index] - 0.5) - weight_n[bit_index] * (dn[bit_index] - 0.5));
    total += 0.5 * (weight_pe * (ep - 0.5) - weight_ne * (en - 0.5));
    total += trim_level();
    // the dither unit moves from VREFN to VCM only
    total += 0.25 * (dither_weight_p * dither_p - dither_weight_n * dither_n);
    return total;
  endfunction

  // level of the trim units alone, which the calibration sets against the offset
  function automatic real trim_level();
    real total;
    total = 0.0;
    for (int bit_index = 0; bit_index < 6; bit_index++)
      total += 0.5 * (trim_weight_p[bit_index] * trim_p[bit_index] - trim_weight_n[bit_index] * trim_n[bit_index]);
    return total;
  endfunction

  // COMPARATOR
  // Fires on the rising edge while CMP_EN is high; COMP = 1 keeps the trial bit. Its latch
  // always holds a level, also before the first decision.
  initial comp = 1'b0;

  always @(posedge clk) begin
    if (pd) comp <= 1'b0;
    else if (cmp_en) comp <= held + offset - level() + (noise_on ? gaussian(sigma) : 0.0) > 0.0;
  end

endmodule
