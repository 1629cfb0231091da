// Calibration of the logic against a silent behavioural comparator with a set offset.
`timescale 1ns / 1ps

module calibration_tb;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        pwr_en = 1'b0;
  logic        test = 1'b0;
  logic [1:0]  lut_sel = 2'd2;
  logic        comp = 1'b0;
  logic        sample, cmp_en, test_mode, pd, ep, en, dither_p, dither_n, valid;
  logic [9:0]  dp, dn, raw;
  logic [5:0]  trim_p, trim_n;
  logic [4:0]  k;
  logic [13:0] corr;

  fracsar_logic dut (.*);

  always #31.25 clk = ~clk;

  // COMPARATOR
  // Decides on the rising edge whether the held input, plus the offset and the trim, lies
  // above the trial, all in LSB. A TEST-path frame holds exactly the mid-scale point.
  real offset;
  real input_code;
  real held;
  real level;
  real threshold;

  always @(negedge sample) held = test_mode ? 511.5 : input_code;

  always @(posedge clk) begin
    level = held + offset - 0.5 * ($itor(trim_p) - $itor(trim_n))
            - 0.25 * ($itor(dither_p) - $itor(dither_n));
    threshold = $itor(dp) - 0.5 + 0.5 * $itor(ep);
    if (cmp_en) comp <= level > threshold;
  end

  // CASES
  integer cases, status, frames;
  integer file;

  initial begin
    file = $fopen("calibration_cases.txt", "r");
    if (file == 0) $fatal(1, "calibration_cases.txt is missing");
    while (!$feof(file)) begin
      status = $fscanf(file, "%f %f\n", offset, input_code);
      if (status != 2) $fatal(1, "unreadable case line");
      rst_n  = 1'b0;
      pwr_en = 1'b0;
      held   = 511.5;
      repeat (3) @(posedge clk);
      #5 rst_n = 1'b1;
      pwr_en = 1'b1;
      frames = 0;
      while (!(valid === 1'b1) && frames < 12 * 32) begin
        @(negedge clk);
        frames = frames + 1;
      end
      $display("case %0.6f %0.4f trim %0d raw %0d cycles %0d", offset, input_code,
               $signed({1'b0, trim_p}) - $signed({1'b0, trim_n}), valid ? raw : -1, frames);
    end
    $finish;
  end

endmodule
