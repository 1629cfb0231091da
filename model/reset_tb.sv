// Reset test of the logic, from registers that power up unknown.
`timescale 1ns / 1ps

module reset_tb;

  localparam real    TCLK   = 62.5;
  localparam real    LSB    = 3.0 / 1024;
  localparam integer WIDTH  = 70;   // output bits of fracsar_logic
  localparam integer FRAMES = 8;    // hold, calibration and two conversions, then TEST

  // LOGIC AND MODEL
  // Icarus starts every register of the logic at X. Only the inputs are driven.
  logic        clk = 1'b0;
  logic        rst_n = 1'b1;
  logic        pwr_en = 1'b0;
  logic        test = 1'b0;
  logic [1:0]  lut_sel = 2'd1;
  logic        comp;
  logic        sample, cmp_en, test_mode, pd, ep, en, dither_p, dither_n, valid;
  logic [9:0]  dp, dn, raw;
  logic [5:0]  trim_p, trim_n;
  logic [4:0]  k;
  logic [13:0] corr;
  real         vin = 0.3 * LSB;
  real         held;

  fracsar_logic logic_core (.*);

  fracsar_analog analog (.*);

  // UNKNOWN OUTPUTS
  logic [WIDTH-1:0] outputs;
  logic [WIDTH-1:0] unknown = '0;
  integer           looks = 0;
  logic             watching = 1'b0;

  assign outputs = {sample, cmp_en, test_mode, pd, dp, dn, ep, en, trim_p, trim_n,
                    dither_p, dither_n, raw, k, corr, valid};

  function automatic string bit_name(input integer index);
    if (index == 0)  return "VALID";
    if (index <= 14) return $sformatf("CORR[%0d]", index - 1);
    if (index <= 19) return $sformatf("K[%0d]", index - 15);
    if (index <= 29) return $sformatf("RAW[%0d]", index - 20);
    if (index == 30) return "DITHER_N";
    if (index == 31) return "DITHER_P";
    if (index <= 37) return $sformatf("TRIM_N[%0d]", index - 32);
    if (index <= 43) return $sformatf("TRIM_P[%0d]", index - 38);
    if (index == 44) return "EN";
    if (index == 45) return "EP";
    if (index <= 55) return $sformatf("DN[%0d]", index - 46);
    if (index <= 65) return $sformatf("DP[%0d]", index - 56);
    if (index == 66) return "PD";
    if (index == 67) return "TEST_MODE";
    if (index == 68) return "CMP_EN";
    return "SAMPLE";
  endfunction

  task automatic look;
    looks = looks + 1;
    for (int index = 0; index < WIDTH; index++)
      if (outputs[index] === 1'bx || outputs[index] === 1'bz) begin
        if (!unknown[index]) $display("unknown: %s at %.1f ns", bit_name(index), $realtime);
        unknown[index] = 1'b1;
      end
  endtask

  // every output is looked at 1 ns after each clock edge from the moment reset is asserted
  always @(clk) begin
    #1;
    if (watching) look;
  end

  // STIMULUS
  initial begin
    integer unknown_outputs;

    #20;
    rst_n = 1'b0;
    #1;
    watching = 1'b1;
    look;

    // The clock starts only after reset is asserted, so no register is set by a clock edge first.
    #19;
    fork
      forever #(TCLK / 2) clk = ~clk;
    join_none

    repeat (4) @(posedge clk);
    #10 rst_n = 1'b1;
    repeat (4) @(posedge clk);
    #10 pwr_en = 1'b1;

    // hold frame, calibration and the first results, then an untoggled and a toggled TEST frame
    repeat (FRAMES * 32) @(posedge clk);
    #10 test = 1'b1;
    repeat (4 * 32) @(posedge clk);
    #10;

    unknown_outputs = 0;
    for (int index = 0; index < WIDTH; index++) unknown_outputs += unknown[index];
    $display("looks = %0d", looks);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
