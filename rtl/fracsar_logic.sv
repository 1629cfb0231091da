// Frame sequencer, SAR register, ones counter and Bayes correction of fracresidue_sar.
`timescale 1ns / 1ps

module fracsar_logic
  import fracsar_lut_pkg::*;
(
  input  logic        clk,
  input  logic        rst_n,
  input  logic        pwr_en,
  input  logic        test,
  input  logic [1:0]  lut_sel,
  input  logic        comp,      // 1 keeps the trial bit
  output logic        sample,    // track while high
  output logic        cmp_en,
  output logic        test_mode,
  output logic        pd,
  output logic [9:0]  dp,
  output logic [9:0]  dn,
  output logic        ep,
  output logic        en,
  output logic [9:0]  raw,
  output logic [4:0]  k,
  output logic [13:0] corr,
  output logic        valid
);

  localparam logic [4:0] LAST_BIT_CYCLE = 5'd13;
  localparam logic [4:0] TAKE_CYCLE     = 5'd30;
  localparam logic [9:0] FIRST_TRIAL    = 10'b10_0000_0000;

  // SYNCHRONIZERS
  logic [1:0] run_sync;
  logic       run;
  logic [1:0] test_sync;
  logic [1:0] lut_sync [0:1];
  logic       test_in;
  logic [1:0] lut_in;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) run_sync <= '0;
    else        run_sync <= {run_sync[0], pwr_en};
  end
  assign run = run_sync[1];
  assign pd  = ~run;

  always_ff @(posedge clk or negedge run) begin
    if (!run) begin
      test_sync   <= '0;
      lut_sync[0] <= '0;
      lut_sync[1] <= '0;
    end else begin
      test_sync   <= {test_sync[0], test};
      lut_sync[0] <= lut_sel;
      lut_sync[1] <= lut_sync[0];
    end
  end
  assign test_in = test_sync[1];
  assign lut_in  = lut_sync[1];

  // CYCLE COUNTER
  logic [4:0] cycle;

  always_ff @(posedge clk or negedge run) begin
    if (!run) cycle <= '0;
    else      cycle <= cycle + 5'd1;
  end

  // SEQUENCER
  // Everything that the analog blocks or the comparator see changes on the falling edge.
  logic [9:0] sar;
  logic [4:0] count;
  logic [1:0] lut_mode;
  logic       sampled;     // this frame tracked the input
  logic       changed;     // a mode input moved during this frame
  logic       toggle;      // TEST frame with the bit-0 unit inverted
  logic       flip;
  logic       frame_ok;
  logic       frame_test;
  logic       frame_toggle;
  logic [1:0] frame_lut;
  logic       mode_moved;
  logic       frame_good;  // the frame being taken gives VALID
  logic [3:0] bit_index;

  assign mode_moved = (test_in != test_mode) || (lut_in != lut_mode);
  assign frame_good = sampled & ~changed & ~mode_moved;
  assign bit_index  = 4'(LAST_BIT_CYCLE - cycle);

  always_ff @(negedge clk or negedge run) begin
    if (!run) begin
      sample       <= 1'b0;
      cmp_en       <= 1'b0;
      sar          <= FIRST_TRIAL;
      ep           <= 1'b0;
      flip         <= 1'b0;
      count        <= '0;
      sampled      <= 1'b0;
      changed      <= 1'b0;
      test_mode    <= 1'b0;
      lut_mode     <= '0;
      toggle       <= 1'b0;
      frame_ok     <= 1'b0;
      frame_test   <= 1'b0;
      frame_toggle <= 1'b0;
      frame_lut    <= '0;
    end else begin
      if (mode_moved) changed <= 1'b1;

      if (cycle == 5'd31) begin
        sample  <= 1'b1;
        sar     <= FIRST_TRIAL;
        ep      <= 1'b0;
        flip    <= 1'b0;
        count   <= '0;
        sampled <= 1'b1;
      end

      // The hold frame after reset or power enable converts nothing.
      if (cycle == 5'd3) begin
        sample <= 1'b0;
        cmp_en <= sampled;
      end

      if (sampled && cycle >= 5'd4 && cycle <= LAST_BIT_CYCLE) begin
        sar[bit_index] <= comp;
        if (bit_index != 4'd0) sar[bit_index - 4'd1] <= 1'b1;
      end

      if (sampled && cycle == LAST_BIT_CYCLE) begin
        ep   <= 1'b1;
        flip <= test_mode & toggle;
      end

      if (cycle > LAST_BIT_CYCLE && cycle <= TAKE_CYCLE) count <= count + 5'(comp);

      // Mode inputs are taken here, one cycle before tracking starts, so that TEST never
      // moves together with SAMPLE at the clock generator. The TEST toggle advances only
      // after a frame that gives VALID, so valid TEST frames alternate from untoggled.
      if (cycle == TAKE_CYCLE) begin
        cmp_en       <= 1'b0;
        frame_ok     <= frame_good;
        frame_test   <= test_mode;
        frame_toggle <= toggle;
        frame_lut    <= lut_mode;
        test_mode    <= test_in;
        lut_mode     <= lut_in;
        toggle       <= test_in & test_mode & (toggle ^ frame_good);
        changed      <= 1'b0;
      end
    end
  end

  // DAC CONTROL
  // Bit 0 is inverted for the repeats of a toggled TEST frame.
  assign dp = {sar[9:1], sar[0] ^ flip};
  assign dn = ~dp;
  assign en = run;   // N-side E rests on VREFP

  // RESULT
  logic signed [15:0] corrected;

  assign corrected = $signed({2'b00, sar, 4'b0000}) - 16'(xhat(frame_lut, count));

  always_ff @(posedge clk or negedge run) begin
    if (!run) begin
      raw   <= '0;
      k     <= '0;
      corr  <= '0;
      valid <= 1'b0;
    end else begin
      valid <= 1'b0;
      if (cycle == TAKE_CYCLE) begin
        raw   <= sar;
        k     <= count;
        valid <= frame_ok;
        if (frame_test)            corr <= {13'd0, frame_toggle};
        else if (corrected < 0)    corr <= '0;
        else if (corrected > 16383) corr <= 14'd16383;
        else                       corr <= corrected[13:0];
      end
    end
  end

endmodule
