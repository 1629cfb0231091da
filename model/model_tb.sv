// The logic around the real-number model, for the model bench's records.
`timescale 1ns / 1ps

module model_tb;

  localparam real TCLK = 62.5;
  localparam real PI   = 3.14159265358979;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        pwr_en = 1'b0;
  logic        test = 1'b0;
  logic [1:0]  lut_sel = 2'd0;
  logic        comp;
  logic        sample, cmp_en, test_mode, pd, ep, en, dither_p, dither_n, valid;
  logic [9:0]  dp, dn, raw;
  logic [5:0]  trim_p, trim_n;
  logic [4:0]  k;
  logic [13:0] corr;
  real         vin = 0.0;
  real         held;

  fracsar_logic logic_core (.*);

  fracsar_analog analog (.*);

  always #(TCLK / 2) clk = ~clk;

  // RUN SETTINGS
  // +params=FILE, +mode= and +out= always, +frames= always, +bin= for a tone, +lut= for a
  // tone and for DC levels, +in= for DC levels: a missing one stops the run. +amplitude=
  // (the full scale of 1.5 V unless given) and +final_offset= (the offset calibration
  // leaves unless given) are choices of the run.
  string  mode;          // tone, test, dc or powerups
  string  params_path;
  string  output_path;
  string  input_path;
  integer frames;
  integer tone_bin;
  integer lut_value;
  real    amplitude;
  real    final_offset;
  logic   move_offset;
  integer record;

  // STIMULUS
  // The input of conversion n is set as tracking starts, four cycles before it is held.
  integer conversion = -1;
  logic   converting = 1'b0;
  real    levels [0:255];
  integer level_count = 0;

  always @(posedge sample) begin
    if (converting) begin
      conversion = conversion + 1;
      if (mode == "tone") vin = amplitude * $sin(2.0 * PI * tone_bin * conversion / frames);
      else if (mode == "dc" && conversion < level_count) vin = levels[conversion];
    end
  end

  // one line per VALID: raw, k, corr and the held input in LSB from mid-scale
  always @(posedge clk) begin
    if (valid && converting) $fdisplay(record, "%0d %0d %0d %.6f", raw, k, corr, held);
  end

  task automatic wait_cycles(input integer count);
    repeat (count) @(posedge clk);
  endtask

  task automatic power_up;
    pwr_en = 1'b0;
    wait_cycles(4);
    pwr_en = 1'b1;
    wait (logic_core.calibrating === 1'b0);
  endtask

  // The last trim is loaded a falling edge after calibration ends, and the trim outputs follow
  // the register a delta later.
  task automatic settle_trim;
    @(negedge clk);
    #1;
  endtask

  // After calibration the offset is set so that, with the trim that calibration loaded, the
  // comparator is left exactly final_offset from zero.
  task automatic place_offset;
    if (move_offset) analog.offset = final_offset + analog.trim_level();
  endtask

  task automatic read_levels;
    integer file, count;
    real value;
    file = $fopen(input_path, "r");
    if (file == 0) $fatal(1, "model_tb: cannot open %s", input_path);
    while (!$feof(file)) begin
      count = $fscanf(file, "%f\n", value);
      if (count != 1) $fatal(1, "model_tb: unreadable level in %s", input_path);
      if (level_count == 256) $fatal(1, "model_tb: %s holds more than 256 levels", input_path);
      levels[level_count] = value;
      level_count = level_count + 1;
    end
    $fclose(file);
    if (level_count != frames)
      $fatal(1, "model_tb: %s holds %0d levels for %0d frames", input_path, level_count, frames);
  endtask

  initial begin
    integer taken;
    if (!$value$plusargs("params=%s", params_path)) $fatal(1, "model_tb: +params= is missing");
    if (!$value$plusargs("mode=%s", mode)) $fatal(1, "model_tb: +mode= is missing");
    if (mode != "tone" && mode != "test" && mode != "dc" && mode != "powerups")
      $fatal(1, "model_tb: +mode=%s is none of tone, test, dc and powerups", mode);
    if (!$value$plusargs("out=%s", output_path)) $fatal(1, "model_tb: +out= is missing");
    if (!$value$plusargs("frames=%d", frames)) $fatal(1, "model_tb: +frames= is missing");
    if (frames < 1) $fatal(1, "model_tb: +frames=%0d is not a positive count", frames);
    if (mode == "tone") begin
      if (!$value$plusargs("bin=%d", tone_bin)) $fatal(1, "model_tb: +bin= is missing");
      if (tone_bin < 1 || 2 * tone_bin >= frames)
        $fatal(1, "model_tb: +bin=%0d lies outside 1 .. %0d frames / 2", tone_bin, frames);
    end
    if (!$value$plusargs("amplitude=%f", amplitude)) amplitude = 1.5;
    if (mode == "tone" || mode == "dc") begin
      if (!$value$plusargs("lut=%d", lut_value)) $fatal(1, "model_tb: +lut= is missing");
      if (lut_value < 0 || lut_value > 3) $fatal(1, "model_tb: +lut=%0d is none of 0 .. 3", lut_value);
      lut_sel = 2'(lut_value);
    end
    if (mode == "dc" && !$value$plusargs("in=%s", input_path)) $fatal(1, "model_tb: +in= is missing");
    move_offset = $value$plusargs("final_offset=%f", final_offset);
    record = $fopen(output_path, "w");
    if (record == 0) $fatal(1, "model_tb: cannot write %s", output_path);

    wait_cycles(3);
    rst_n = 1'b1;

    if (mode == "powerups") begin
      // one line per power-up: the trim loaded and the offset left
      for (integer run = 0; run < frames; run++) begin
        power_up;
        settle_trim;
        $fdisplay(record, "%0d %.6f", logic_core.trim, analog.offset - analog.trim_level());
      end
    end else begin
      if (mode == "dc") read_levels;
      power_up;
      if (mode == "test") test = 1'b1;
      converting = 1'b1;
      settle_trim;
      place_offset;
      taken = 0;
      while (taken < frames) begin
        @(posedge clk);
        if (valid) taken = taken + 1;
      end
      // the lines of the last VALID are written on this edge
      @(negedge clk);
    end

    $fclose(record);
    $finish;
  end

endmodule
