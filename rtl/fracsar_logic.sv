// Frame sequencer, SAR register, offset calibration, ones counter and Bayes correction of fracresidue_sar.
`timescale 1ns / 1ps

module fracsar_logic
  import fracsar_lut_pkg::*;
(
  input  logic        clk,
  input  logic        rst_n,
  input  logic        pwr_en,
  input  logic        test,
  input  logic [1:0]  lut_sel,
  input  logic        comp,       // 1 keeps the trial bit
  output logic        sample,     // track while high
  output logic        cmp_en,
  output logic        test_mode,  // TEST path of the clock generator, also while calibrating
  output logic        pd,
  output logic [9:0]  dp,
  output logic [9:0]  dn,
  output logic        ep,
  output logic        en,
  output logic [5:0]  trim_p,     // lifts TOPP, lowers the code by 0.5 LSB a unit
  output logic [5:0]  trim_n,
  output logic        dither_p,   // lifts TOPP by a quarter LSB, calibration repeats only
  output logic        dither_n,
  output logic [9:0]  raw,
  output logic [4:0]  k,
  output logic [13:0] corr,
  output logic        valid
);

  localparam logic [4:0] LAST_BIT_CYCLE = 5'd13;
  localparam logic [4:0] TAKE_CYCLE     = 5'd30;
  localparam logic [9:0] FIRST_TRIAL    = 10'b10_0000_0000;
  localparam logic [2:0] LAST_CAL_FRAME = 3'd4;   // one coarse frame, then four vote frames
  localparam int         TRIM_LIMIT     = 63;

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

  // CALIBRATION ESTIMATE
  // The residual offset of a TEST-path frame in trim units (0.5 LSB): RAW - 511.5 from the
  // bit cycles, refined in vote frames by the majority of the repeats. The dither puts the
  // repeats a quarter LSB above the MSB's side of mid-scale, so a vote frame adds
  // (above - msb), and no tested point is an exact zero.
  // The frame's RAW and vote are registered at the take in cycle 30 and the trim is updated a
  // cycle later, because the last comparison arrives up to 25 ns after the rising edge and
  // leaves too little of the half cycle for the vote arithmetic at the slow corner.
  logic [9:0]         sar;
  logic [4:0]         count;
  logic [4:0]         ones;
  logic               above;
  logic [9:0]         frame_raw;
  logic               vote_above;
  logic               cal_update;   // the frame just taken was a calibration frame
  logic [2:0]         cal_index;    // its index, counted on at the take
  logic signed [11:0] estimate;

  assign ones     = count + 5'(comp);
  assign above    = ones > 5'(REPEATS / 2);
  assign estimate = 12'sd2 * $signed({2'b00, frame_raw}) - 12'sd1023;

  logic signed [13:0] vote_sum;
  logic signed [13:0] vote_total;
  logic signed [13:0] correction;
  logic signed [6:0]  trim;
  logic signed [14:0] trim_next;
  logic               calibrating;   // this frame is a calibration frame
  logic [2:0]         cal_frame;

  assign cal_index = cal_frame - 3'd1;

  assign vote_total = vote_sum + 14'(estimate) + 14'($signed({1'b0, vote_above}) - $signed({1'b0, frame_raw[9]}));

  // mean of the four vote estimates, rounded half toward zero
  assign correction = vote_total >= 0 ? (vote_total + 14'sd1) >>> 2 : -((-vote_total + 14'sd1) >>> 2);

  always_comb begin
    if (cal_index == 3'd0) trim_next = 15'(estimate);
    else                   trim_next = 15'(trim) + 15'(correction);
    if (trim_next > TRIM_LIMIT)       trim_next = 15'(TRIM_LIMIT);
    else if (trim_next < -TRIM_LIMIT) trim_next = -15'(TRIM_LIMIT);
  end

  // SEQUENCER
  // Everything that the analog blocks or the comparator see changes on the falling edge.
  logic [1:0] lut_mode;
  logic       user_test;    // this frame is a TEST frame
  logic       sampled;      // this frame tracked, or reset its top plates in a TEST-path frame
  logic       changed;      // a mode input moved during this frame
  logic       toggle;       // TEST frame with the bit-0 unit inverted
  logic       flip;
  logic       mode_moved;
  logic       frame_good;   // the frame being taken gives VALID
  logic [3:0] bit_index;
  logic       next_calibrating;

  logic [4:0] frame_k;
  logic       frame_ok;
  logic       frame_test;
  logic       frame_toggle;
  logic [1:0] frame_lut;

  assign mode_moved       = (test_in != user_test) || (lut_in != lut_mode);
  assign frame_good       = sampled & ~calibrating & ~changed & ~mode_moved;
  assign bit_index        = 4'(LAST_BIT_CYCLE - cycle);
  assign next_calibrating = calibrating & ~(sampled & (cal_frame == LAST_CAL_FRAME));

  always_ff @(negedge clk or negedge run) begin
    if (!run) begin
      sample       <= 1'b0;
      cmp_en       <= 1'b0;
      sar          <= FIRST_TRIAL;
      ep           <= 1'b0;
      flip         <= 1'b0;
      dither_p     <= 1'b0;
      dither_n     <= 1'b0;
      count        <= '0;
      sampled      <= 1'b0;
      changed      <= 1'b0;
      test_mode    <= 1'b0;
      user_test    <= 1'b0;
      lut_mode     <= '0;
      toggle       <= 1'b0;
      calibrating  <= 1'b1;
      cal_frame    <= '0;
      cal_update   <= 1'b0;
      vote_above   <= 1'b0;
      vote_sum     <= '0;
      trim         <= '0;
      frame_raw    <= '0;
      frame_k      <= '0;
      frame_ok     <= 1'b0;
      frame_test   <= 1'b0;
      frame_toggle <= 1'b0;
      frame_lut    <= '0;
    end else begin
      if (mode_moved) changed <= 1'b1;

      if (cycle == 5'd31 && cal_update) begin
        if (cal_index == 3'd0 || cal_index == LAST_CAL_FRAME) trim <= 7'(trim_next);
        if (cal_index != 3'd0) vote_sum <= vote_total;
      end

      if (cycle == 5'd31) begin
        sample  <= 1'b1;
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
        flip <= user_test & toggle;
        if (calibrating && cal_frame != 3'd0) begin
          dither_n <= sar[9];
          dither_p <= ~sar[9];
        end
      end

      if (cycle > LAST_BIT_CYCLE && cycle < TAKE_CYCLE) count <= ones;

      // After the last count the DAC returns to trial 512 with E at rest, so tracking
      // kicks the top plates by no more than VIN - VCM. RAW and K are kept for the output.
      // Mode inputs are taken here, one cycle before tracking starts, so that TEST never
      // moves together with SAMPLE at the clock generator. The TEST toggle advances only
      // after a frame that gives VALID, so valid TEST frames alternate from untoggled.
      if (cycle == TAKE_CYCLE) begin
        frame_raw    <= sar;
        frame_k      <= ones;
        frame_ok     <= frame_good;
        frame_test   <= user_test;
        frame_toggle <= toggle;
        frame_lut    <= lut_mode;

        sar      <= FIRST_TRIAL;
        ep       <= 1'b0;
        flip     <= 1'b0;
        dither_p <= 1'b0;
        dither_n <= 1'b0;
        cmp_en   <= 1'b0;

        vote_above <= above;
        cal_update <= sampled & calibrating;
        if (sampled && calibrating) cal_frame <= cal_frame + 3'd1;
        calibrating <= next_calibrating;

        // TEST raised during calibration waits for its end.
        test_mode <= next_calibrating | test_in;
        user_test <= ~next_calibrating & test_in;
        lut_mode  <= lut_in;
        toggle    <= ~next_calibrating & test_in & user_test & (toggle ^ frame_good);
        changed   <= 1'b0;
      end
    end
  end

  // DAC CONTROL
  // Bit 0 is inverted for the repeats of a toggled TEST frame.
  assign dp     = {sar[9:1], sar[0] ^ flip};
  assign dn     = ~dp;
  assign en     = run;   // N-side E rests on VREFP
  assign trim_p = trim > 0 ? 6'(trim) : 6'd0;
  assign trim_n = trim < 0 ? 6'(-trim) : 6'd0;

  // RESULT
  logic signed [15:0] corrected;

  assign corrected = $signed({2'b00, frame_raw, 4'b0000}) - 16'(xhat(frame_lut, frame_k));

  always_ff @(posedge clk or negedge run) begin
    if (!run) begin
      raw   <= '0;
      k     <= '0;
      corr  <= '0;
      valid <= 1'b0;
    end else begin
      valid <= 1'b0;
      if (cycle == TAKE_CYCLE) begin
        raw   <= frame_raw;
        k     <= frame_k;
        valid <= frame_ok;
        if (frame_test)             corr <= {13'd0, frame_toggle};
        else if (corrected < 0)     corr <= '0;
        else if (corrected > 16383) corr <= 14'd16383;
        else                        corr <= corrected[13:0];
      end
    end
  end

endmodule
