// Self-checking bench of the logic around the real-number model.
`timescale 1ns / 1ps

module logic_tb;

  localparam real    TCLK               = 62.5;
  localparam real    LSB                = 3.0 / 1024;
  localparam integer FIRST_BIT          = 4;
  localparam integer LAST_BIT           = 13;
  localparam integer LAST_REPEAT        = 30;
  localparam integer REPEATS            = fracsar_lut_pkg::REPEATS;
  localparam integer CALIBRATION_FRAMES = 5;
  localparam integer TRIM_LIMIT         = 63;
  localparam integer HOLD_MIN           = 32;   // rising edges from release to the first tracking
  localparam integer HOLD_MAX           = 35;
  localparam integer GRACE              = 3;    // rising edges for the run synchronizer
  localparam integer NOISY_ERROR        = 4;    // LSB, over six sigma of the comparator
  localparam integer SHOWN              = 12;   // mismatches printed

  // frame kinds
  localparam integer CALIBRATION = 0;
  localparam integer CONVERSION  = 1;
  localparam integer TEST_FRAME  = 2;

  // LOGIC AND MODEL
  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        pwr_en = 1'b0;
  logic        test = 1'b0;
  logic [1:0]  lut_sel = 2'd2;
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

  // POWER AND FRAME PHASE
  // The bench counts its own cycles from the first tracking after release, and every later
  // frame must keep that phase.
  logic   powered = 1'b0;
  logic   locked = 1'b0;
  integer since_release = 0;
  integer since_drop = 0;
  logic   hold_reported = 1'b0;

  // frame under check
  integer      kind, next_kind;
  logic [1:0]  frame_lut, next_lut;
  logic        frame_changed;
  logic        frame_toggle;
  logic        toggle_state;
  logic        frame_noise;
  real         frame_held;
  logic [9:0]  decided;
  logic        decision [FIRST_BIT:LAST_REPEAT];
  integer      calibration_index;
  integer      trim_expected;
  integer      trim_shown;      // the trim loads at the falling edge in cycle 31, after the take
  integer      vote_total;
  logic        quiet_calibration;
  logic        expected_valid;
  logic [9:0]  expected_raw;
  logic [4:0]  expected_k;
  logic [13:0] expected_corr;

  // TALLY
  integer failures = 0;
  integer checks = 0;
  integer frames_checked = 0;
  integer frame = 0;
  integer cycle = 31;

  task automatic flag(input string message);
    failures = failures + 1;
    if (failures > SHOWN) return;
    if (locked) $display("mismatch: frame %0d cycle %0d: %s", frame, cycle, message);
    else        $display("mismatch: after frame %0d, before tracking: %s", frame, message);
  endtask

  task automatic compare(input string name, input logic [31:0] got, input logic [31:0] want);
    checks = checks + 1;
    if (got !== want) flag($sformatf("%s = %0d, expected %0d", name, got, want));
  endtask

  // CASES REACHED
  // A case that the stimulus never reached counts as a failure, so that a change of seed or
  // model cannot leave a rule untested.
  integer results_by_lut [0:3] = '{0, 0, 0, 0};
  integer clipped_low = 0;
  integer clipped_high = 0;
  integer test_results [0:1] = '{0, 0};
  integer test_frames_dropped = 0;
  integer pulses = 0;
  integer halves = 0;
  integer three_quarters = 0;
  integer trims_at_limit [0:1] = '{0, 0};
  integer quiet_calibrations = 0;
  integer tests_after_calibration = 0;
  integer drops [0:3] = '{0, 0, 0, 0};   // reset or PWR_EN, in a conversion or in calibration

  task automatic require(input string name, input integer count);
    if (count == 0) flag($sformatf("case never reached: %s", name));
  endtask

  task automatic check_cases;
    for (int select = 0; select < 4; select++) require($sformatf("result with LUT %0d", select), results_by_lut[select]);
    require("CORR clipped at 0", clipped_low);
    require("CORR clipped at 16383", clipped_high);
    require("untoggled TEST result", test_results[0]);
    require("toggled TEST result", test_results[1]);
    require("TEST frame without VALID", test_frames_dropped);
    require("mode input changed and restored within a frame", pulses);
    require("vote total half-way between trims", halves);
    require("vote total three quarters of a trim step", three_quarters);
    require("trim at +63", trims_at_limit[0]);
    require("trim at -63", trims_at_limit[1]);
    require("calibration with a silent comparator", quiet_calibrations);
    require("TEST frame right after calibration", tests_after_calibration);
    require("reset dropped in a conversion", drops[0]);
    require("reset dropped in calibration", drops[1]);
    require("PWR_EN dropped in a conversion", drops[2]);
    require("PWR_EN dropped in calibration", drops[3]);
  endtask

  // REFERENCE EQUATIONS
  function automatic integer clamp_trim(input integer units);
    if (units > TRIM_LIMIT) return TRIM_LIMIT;
    if (units < -TRIM_LIMIT) return -TRIM_LIMIT;
    return units;
  endfunction

  // total / 4, where a half goes toward zero
  function automatic integer mean_of_four(input integer total);
    integer magnitude;
    magnitude = total < 0 ? -total : total;
    magnitude = magnitude / 4 + (magnitude % 4 == 3);
    return total < 0 ? -magnitude : magnitude;
  endfunction

  function automatic integer ideal_code(input real level);
    integer code;
    code = $rtoi($floor(level + 0.5));
    if (code < 0) return 0;
    if (code > 1023) return 1023;
    return code;
  endfunction

  function automatic integer corrected_code(input integer raw_value, input logic [1:0] select, input integer ones);
    integer estimate, value;
    estimate = fracsar_lut_pkg::xhat(select, 5'(ones));
    value = 16 * raw_value - estimate;
    if (value < 0) return 0;
    if (value > 16383) return 16383;
    return value;
  endfunction

  task automatic plan_next_frame;
    if (calibration_index < CALIBRATION_FRAMES) next_kind = CALIBRATION;
    else next_kind = test ? TEST_FRAME : CONVERSION;
    next_lut = lut_sel;
  endtask

  task automatic start_frame;
    frame = frame + 1;
    if (kind == CALIBRATION && next_kind == TEST_FRAME) tests_after_calibration += 1;
    kind = next_kind;
    frame_lut = next_lut;
    frame_changed = 1'b0;
    decided = '0;
    if (kind == TEST_FRAME) begin
      frame_toggle = toggle_state;
    end else begin
      frame_toggle = 1'b0;
      toggle_state = 1'b0;
    end
  endtask

  always @(posedge sample) begin
    if (powered && !locked) begin
      if (since_release < HOLD_MIN || since_release > HOLD_MAX)
        flag($sformatf("first tracking %0d rising edges after release", since_release));
      locked = 1'b1;
      cycle = 31;
      calibration_index = 0;
      trim_expected = 0;
      trim_shown = 0;
      toggle_state = 1'b0;
      plan_next_frame;
    end
  end

  always @(test or lut_sel) begin
    if (locked) frame_changed = 1'b1;
  end

  // DRIVE CHECKS
  task automatic check_drive;
    logic [9:0] word;
    logic       repeats;
    logic       vote;
    repeats = cycle > LAST_BIT && cycle <= LAST_REPEAT;
    vote    = kind == CALIBRATION && calibration_index > 0;
    if (cycle >= FIRST_BIT && cycle <= LAST_BIT) word = decided | (10'd1 << (LAST_BIT - cycle));
    else if (repeats)                             word = decided ^ {9'd0, frame_toggle};
    else                                          word = 10'd512;

    compare("SAMPLE", sample, cycle <= 3);
    compare("CMP_EN", cmp_en, cycle >= FIRST_BIT && cycle <= LAST_REPEAT);
    compare("TEST_MODE", test_mode, cycle == 31 ? next_kind != CONVERSION : kind != CONVERSION);
    compare("PD", pd, 1'b0);
    compare("DP", dp, word);
    compare("DN", dn, 10'(~word));
    compare("EP", ep, repeats);
    compare("EN", en, 1'b1);
    compare("TRIM_P", trim_p, trim_shown > 0 ? trim_shown : 0);
    compare("TRIM_N", trim_n, trim_shown < 0 ? -trim_shown : 0);
    compare("DITHER_P", dither_p, vote && repeats && !decided[9]);
    compare("DITHER_N", dither_n, vote && repeats && decided[9]);
  endtask

  task automatic check_idle;
    compare("PD", pd, 1'b0);
    compare("SAMPLE", sample, 1'b0);
    compare("CMP_EN", cmp_en, 1'b0);
    compare("DP", dp, 10'd512);
    compare("DN", dn, 10'd511);
    compare("EP", ep, 1'b0);
    compare("EN", en, 1'b1);
    compare("TRIM_P", trim_p, 0);
    compare("TRIM_N", trim_n, 0);
    compare("DITHER_P", dither_p, 1'b0);
    compare("DITHER_N", dither_n, 1'b0);
  endtask

  always @(posedge clk) begin
    if (!powered) begin
      since_drop = since_drop + 1;
      if (since_drop > GRACE) begin
        compare("PD", pd, 1'b1);
        compare("CMP_EN", cmp_en, 1'b0);
      end
    end else if (!locked) begin
      // hold frame
      since_release = since_release + 1;
      if (since_release > GRACE) check_idle;
      if (since_release > HOLD_MAX && !hold_reported) begin
        flag($sformatf("no tracking within %0d rising edges of release", HOLD_MAX));
        hold_reported = 1'b1;
      end
    end else begin
      cycle = (cycle + 1) % 32;
      if (cycle == 0) begin
        start_frame;
        trim_shown = trim_expected;
      end
      if (cycle == 31) plan_next_frame;
      check_drive;
      if (cycle == FIRST_BIT) begin
        frame_held = held;
        frame_noise = analog.noise_on;
      end
    end
  end

  // FRAME RESULT
  task automatic finish_frame;
    integer raw_value, ones, estimate, code;
    real    level, repeat_level;

    raw_value = decided;
    ones = 0;
    for (int index = LAST_BIT + 1; index <= LAST_REPEAT; index++) ones += decision[index];

    // The code against the held input, with the offset and the trim of this frame.
    level = frame_held + analog.offset - 0.5 * trim_expected + 511.5;
    code = ideal_code(level);
    if (frame_noise) begin
      checks = checks + 1;
      if (raw_value > code + NOISY_ERROR || raw_value < code - NOISY_ERROR)
        flag($sformatf("RAW = %0d with noise, %0d expected without", raw_value, code));
    end else begin
      compare("RAW of a quiet frame", raw_value, code);
      repeat_level = level;
      if (kind == CALIBRATION && calibration_index > 0) repeat_level += decided[9] ? 0.25 : -0.25;
      compare("K of a quiet frame", ones, repeat_level > (raw_value ^ frame_toggle) ? REPEATS : 0);
    end

    if (kind != CALIBRATION && frame_changed && lut_sel == frame_lut && test == (kind == TEST_FRAME)) pulses += 1;

    expected_raw = decided;
    expected_k = 5'(ones);
    expected_valid = 1'b0;
    if (kind == CALIBRATION) begin
      estimate = 2 * raw_value - 1023;
      if (calibration_index == 0) begin
        trim_expected = clamp_trim(estimate);
        vote_total = 0;
        quiet_calibration = !frame_noise;
      end else begin
        vote_total = vote_total + estimate + (2 * ones > REPEATS) - decided[9];
        quiet_calibration = quiet_calibration && !frame_noise;
      end
      if (calibration_index == CALIBRATION_FRAMES - 1) begin
        trim_expected = trim_expected + mean_of_four(vote_total);
        if (trim_expected < TRIM_LIMIT && trim_expected > -TRIM_LIMIT) begin
          halves += (vote_total % 4 == 2 || vote_total % 4 == -2);
          three_quarters += (vote_total % 4 == 3 || vote_total % 4 == -3);
        end
        trim_expected = clamp_trim(trim_expected);
        trims_at_limit[0] += trim_expected == TRIM_LIMIT;
        trims_at_limit[1] += trim_expected == -TRIM_LIMIT;
        quiet_calibrations += quiet_calibration;
        // a silent comparator is trimmed within a quarter LSB
        if (quiet_calibration && analog.offset < 31.0 && analog.offset > -31.0
            && (analog.offset - 0.5 * trim_expected > 0.25 || analog.offset - 0.5 * trim_expected < -0.25))
          flag($sformatf("trim %0d leaves %.3f LSB of offset %.3f", trim_expected, analog.offset - 0.5 * trim_expected, analog.offset));
      end
      calibration_index = calibration_index + 1;
    end else if (kind == TEST_FRAME) begin
      expected_valid = !frame_changed;
      expected_corr = {13'd0, frame_toggle};
      if (expected_valid) toggle_state = !toggle_state;
      if (expected_valid) test_results[frame_toggle] += 1;
      else test_frames_dropped += 1;
    end else begin
      expected_valid = !frame_changed;
      expected_corr = 14'(corrected_code(raw_value, frame_lut, ones));
      if (expected_valid) begin
        results_by_lut[frame_lut] += 1;
        clipped_low += 16 * raw_value < fracsar_lut_pkg::xhat(frame_lut, 5'(ones));
        clipped_high += 16 * raw_value - fracsar_lut_pkg::xhat(frame_lut, 5'(ones)) > 16383;
      end
    end
  endtask

  task automatic check_results;
    compare("VALID", valid, expected_valid);
    if (expected_valid) begin
      compare("RAW", raw, expected_raw);
      compare("K", k, expected_k);
      compare("CORR", corr, expected_corr);
    end
    frames_checked = frames_checked + 1;
  endtask

  always @(negedge clk) begin
    if (locked) begin
      if (cycle >= FIRST_BIT && cycle <= LAST_REPEAT) decision[cycle] = comp;
      if (cycle >= FIRST_BIT && cycle <= LAST_BIT) decided[LAST_BIT - cycle] = comp;
      if (cycle == LAST_REPEAT) finish_frame;
      if (cycle == 31) check_results;
      else compare("VALID", valid, 1'b0);
    end else begin
      compare("VALID", valid, 1'b0);
    end
  end

  // INPUT AND NOISE
  // Inputs move 10 ns after the rising edge. The held input steps every frame, and about
  // one frame in five has a silent comparator.
  integer input_seed = 4242;
  logic   quiet = 1'b0;

  function automatic real next_code();
    integer pick;
    real    fraction;
    pick = $dist_uniform(input_seed, 0, 99);
    fraction = $dist_uniform(input_seed, 0, 999999) / 1.0e6;
    if (pick < 12) return -3.0 + 5.0 * fraction;
    if (pick < 24) return 1021.0 + 5.0 * fraction;
    if (pick < 34) return 509.5 + 4.0 * fraction;
    return 1023.0 * fraction;
  endfunction

  always @(posedge clk) begin
    #10;
    if (locked && cycle == 16) vin = (next_code() - 511.5) * LSB;
    if (locked && cycle == 1) analog.noise_on = !quiet && frame % 5 != 3;
  end

  // STIMULUS STEPS
  task automatic wait_cycles(input integer count);
    repeat (count) @(posedge clk);
    #10;
  endtask

  // A step waits for its cycle of the bench's frame. If the frame phase never comes, the
  // failure is counted and the remaining steps are skipped, so a broken sequencer ends the
  // run with its figures instead of stalling it.
  logic lost = 1'b0;

  task automatic at_cycle(input integer target);
    integer waited;
    waited = 0;
    while (!lost && !(waited > 0 && locked && cycle == target)) begin
      @(posedge clk);
      #10;
      waited = waited + 1;
      if (waited > 200) begin
        flag($sformatf("no frame reached cycle %0d", target));
        lost = 1'b1;
      end
    end
  endtask

  task automatic at_calibration(input integer index, input integer target);
    integer waited;
    waited = 0;
    while (!lost && !(waited > 0 && locked && kind == CALIBRATION && calibration_index == index && cycle == target)) begin
      @(posedge clk);
      #10;
      waited = waited + 1;
      if (waited > 600) begin
        flag($sformatf("no calibration frame %0d reached cycle %0d", index, target));
        lost = 1'b1;
      end
    end
  endtask

  task automatic pass_frames(input integer count);
    repeat (count) at_cycle(0);
  endtask

  task automatic drive_power(input logic reset_level, input logic enable_level);
    rst_n = reset_level;
    pwr_en = enable_level;
    if (reset_level && enable_level) begin
      if (!powered) begin
        powered = 1'b1;
        since_release = 0;
        hold_reported = 1'b0;
      end
    end else if (powered) begin
      if (locked) drops[2 * reset_level + (kind == CALIBRATION)] += 1;
      powered = 1'b0;
      locked = 1'b0;
      since_drop = 0;
    end
  endtask

  // STIMULUS
  initial begin
    // set after the model's own initial block, which loads an ideal array at time 0
    #1;
    analog.sigma = 0.6;
    analog.seed = 20261;
    analog.offset = 3.3;

    // power-up, conversions and LUT changes at cycles 2, 10 and 25
    wait_cycles(3);
    drive_power(1'b1, 1'b0);
    wait_cycles(5);
    drive_power(1'b1, 1'b1);
    pass_frames(12);
    at_cycle(2);
    lut_sel = 2'd0;
    pass_frames(15);
    at_cycle(10);
    lut_sel = 2'd1;
    pass_frames(15);
    at_cycle(25);
    lut_sel = 2'd3;
    pass_frames(15);
    at_cycle(10);
    lut_sel = 2'd2;
    pass_frames(10);

    // TEST raised and dropped at cycles 2, 10 and 25, and LUT changes in TEST frames
    at_cycle(2);
    test = 1'b1;
    pass_frames(9);
    at_cycle(10);
    lut_sel = 2'd0;
    pass_frames(6);
    at_cycle(25);
    lut_sel = 2'd1;
    pass_frames(5);
    at_cycle(10);
    test = 1'b0;
    pass_frames(8);
    at_cycle(25);
    test = 1'b1;
    pass_frames(11);
    at_cycle(2);
    test = 1'b0;
    pass_frames(8);
    at_cycle(10);
    test = 1'b1;
    pass_frames(7);
    at_cycle(25);
    test = 1'b0;
    pass_frames(8);

    // PWR_EN dropped during a conversion, TEST raised during calibration
    at_cycle(17);
    drive_power(1'b1, 1'b0);
    analog.offset = -4.6;
    wait_cycles(40);
    drive_power(1'b1, 1'b1);
    at_calibration(2, 10);
    test = 1'b1;
    pass_frames(14);
    at_cycle(25);
    test = 1'b0;
    pass_frames(10);

    // reset dropped during a conversion and during calibration, with an offset past the trim range
    at_cycle(12);
    drive_power(1'b0, 1'b1);
    analog.offset = 33.1;
    wait_cycles(20);
    drive_power(1'b1, 1'b1);
    at_calibration(3, 20);
    drive_power(1'b0, 1'b1);
    wait_cycles(7);
    drive_power(1'b1, 1'b1);
    at_calibration(4, 25);
    lut_sel = 2'd3;
    pass_frames(25);

    at_cycle(8);
    drive_power(1'b0, 1'b1);
    analog.offset = -33.4;
    wait_cycles(9);
    drive_power(1'b1, 1'b1);
    pass_frames(25);

    // PWR_EN dropped during calibration, then a calibration with a silent comparator
    at_cycle(20);
    drive_power(1'b1, 1'b0);
    analog.offset = 1.9;
    wait_cycles(30);
    drive_power(1'b1, 1'b1);
    at_calibration(1, 6);
    drive_power(1'b1, 1'b0);
    analog.offset = -2.7;
    quiet = 1'b1;
    wait_cycles(50);
    drive_power(1'b1, 1'b1);
    at_calibration(4, 20);
    quiet = 1'b0;
    pass_frames(20);
    at_cycle(10);
    test = 1'b1;
    pass_frames(6);
    at_cycle(2);
    lut_sel = 2'd2;
    pass_frames(6);
    at_cycle(25);
    test = 1'b0;

    // mode inputs changed and restored within one frame
    pass_frames(3);
    at_cycle(2);
    test = 1'b1;
    at_cycle(25);
    test = 1'b0;
    pass_frames(3);
    at_cycle(10);
    lut_sel = 2'd1;
    at_cycle(25);
    lut_sel = 2'd2;
    pass_frames(3);
    at_cycle(2);
    test = 1'b1;
    pass_frames(4);
    at_cycle(10);
    test = 1'b0;
    at_cycle(25);
    test = 1'b1;
    pass_frames(4);
    at_cycle(2);
    test = 1'b0;

    // repeated power-ups, so that the mean of the votes meets its rounding cases
    for (int run = 0; run < 16; run++) begin
      pass_frames(2);
      at_cycle(5 + run);
      if (run % 2 == 0) drive_power(1'b0, 1'b1);
      else drive_power(1'b1, 1'b0);
      analog.offset = -6.1 + 0.77 * run;
      wait_cycles(6 + run);
      drive_power(1'b1, 1'b1);
      pass_frames(6);
    end

    // long conversion run with LUT changes
    for (int step = 0; step < 12; step++) begin
      pass_frames(15);
      at_cycle(step % 3 == 0 ? 2 : step % 3 == 1 ? 10 : 25);
      lut_sel = 2'(step + 1);
    end
    pass_frames(10);
    at_cycle(0);

    check_cases;
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $display("frames_checked = %0d", frames_checked);
    $finish;
  end

  initial begin
    #(TCLK * 32 * 2000);
    $fatal(1, "logic_tb: time-out");
  end

endmodule
