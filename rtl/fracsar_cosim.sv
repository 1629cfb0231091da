// Logic of fracresidue_sar with vector ports, for ngspice's d_cosim.
`timescale 1ns / 1ps

module fracsar_cosim (
  input  logic [6:0]  in_bits,      // clk rst_n pwr_en test lut_sel[1:0] comp
  output logic [25:0] drive_bits,   // sample cmp_en test_mode pd dp dn ep en
  output logic [13:0] trim_bits,    // trim_p trim_n dither_p dither_n
  output logic [29:0] result_bits   // raw k corr valid
);

  logic        sample, cmp_en, test_mode, pd, ep, en, dither_p, dither_n, valid;
  logic [9:0]  dp, dn, raw;
  logic [5:0]  trim_p, trim_n;
  logic [4:0]  k;
  logic [13:0] corr;

  // The Icarus shim of d_cosim keeps each port in one 32-bit word and stalls on a wider
  // one, so the outputs are split in three vectors.
  fracsar_logic logic_core (
    .clk     (in_bits[6]),
    .rst_n   (in_bits[5]),
    .pwr_en  (in_bits[4]),
    .test    (in_bits[3]),
    .lut_sel (in_bits[2:1]),
    .comp    (in_bits[0]),
    .*
  );

  assign drive_bits  = {sample, cmp_en, test_mode, pd, dp, dn, ep, en};
  assign trim_bits   = {trim_p, trim_n, dither_p, dither_n};
  assign result_bits = {raw, k, corr, valid};

endmodule
