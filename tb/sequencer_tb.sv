// Sequencer testbench around the channel model
`timescale 1ns / 1ps
module sequencer_tb;
  localparam int PARTS = 4;
  localparam int MAIN = 0, SMALL_STEP = 1, LARGE_STEP = 2, CHIP_TOP = 3;
  localparam realtime HALF_PERIOD = 5us;
  localparam int RUN_CLOCKS = 30;

  logic clk = 1'b0;
  logic pd = 1'b0;
  logic st = 1'b0;
  logic rst_n = 1'b0;
  real  dc_ff = 0.0;

  wire [PARTS-1:0] pass, done;
  real main_vout, small_vout, large_vout, chip_vout;

  int checks = 0;
  int failures = 0;

  always #(HALF_PERIOD) clk = ~clk;

  // Join the main part here, so that its LO and HI can be forced
  wire inj, swap, sten, lo, hi;
  flacap_model main_channel (.clk, .pd, .dc_ff, .inj, .swap, .sten, .vout(main_vout), .lo, .hi);
  sequencer main_control (.clk, .rst_n, .start(st), .lo, .hi, .inj, .swap, .sten,
                          .pass(pass[MAIN]), .done(done[MAIN]));

  // Build parts whose step reads too small (Ct 15 fF) or too large (Cf 120 fF)
  wire [1:0] bad_inj, bad_swap, bad_sten, bad_lo, bad_hi;
  flacap_model #(.CT_FF(15.0)) small_channel (
      .clk, .pd, .dc_ff, .inj(bad_inj[0]), .swap(bad_swap[0]), .sten(bad_sten[0]),
      .vout(small_vout), .lo(bad_lo[0]), .hi(bad_hi[0]));
  sequencer small_control (
      .clk, .rst_n, .start(st), .lo(bad_lo[0]), .hi(bad_hi[0]), .inj(bad_inj[0]),
      .swap(bad_swap[0]), .sten(bad_sten[0]), .pass(pass[SMALL_STEP]), .done(done[SMALL_STEP]));
  flacap_model #(.CF_FF(120.0)) large_channel (
      .clk, .pd, .dc_ff, .inj(bad_inj[1]), .swap(bad_swap[1]), .sten(bad_sten[1]),
      .vout(large_vout), .lo(bad_lo[1]), .hi(bad_hi[1]));
  sequencer large_control (
      .clk, .rst_n, .start(st), .lo(bad_lo[1]), .hi(bad_hi[1]), .inj(bad_inj[1]),
      .swap(bad_swap[1]), .sten(bad_sten[1]), .pass(pass[LARGE_STEP]), .done(done[LARGE_STEP]));

  // Join a part as the chip does
  flacap_model_top chip (.clk, .pd, .st, .rst_n, .dc_ff, .vout(chip_vout),
                         .pass(pass[CHIP_TOP]), .done(done[CHIP_TOP]));

  task automatic check(input bit condition, input string what);
    checks++;
    if (condition) begin
      $display("ok: %s", what);
    end else begin
      failures++;
      $display("FAIL: %s (at %.1f us)", what, $realtime / 1us);
    end
  endtask

  // Track the code at each strobe, as the model's input latches hold it
  typedef enum {MODEL, LO_HIGH, LO_LOW, HI_HIGH, HI_LOW, RIGHT_AT_SECOND, WRONG_AT_SECOND} comparator_t;
  comparator_t comparator = MODEL;
  logic forced_lo, forced_hi;
  logic [2:0] code, last_code;
  int strobe_index = 0;
  logic [2:0] run_codes [$];
  realtime last_rise = 0;

  assign code = {sten, inj, swap};

  always @(posedge clk) last_rise = $realtime;

  // Answer right or wrong by the strobe's place after the last code change
  always @(negedge clk) begin
    strobe_index = (code === last_code) ? strobe_index + 1 : 1;
    last_code = code;
    if (sten === 1'b1) begin
      run_codes.push_back(code);
      if (comparator == RIGHT_AT_SECOND || comparator == WRONG_AT_SECOND)
        forced_lo <= ((strobe_index == 2) == (comparator == RIGHT_AT_SECOND)) ? inj : !inj;
    end
  end

  // Flag a code that changes away from the rising edge, because the model latches it all through P1
  always @(code) if (rst_n === 1'b1 && $realtime - last_rise > 100ns) begin
    failures++;
    $display("FAIL: INJ/SWAP/STEN changed %.0f ns after the rising edge (at %.1f us)",
             ($realtime - last_rise) / 1ns, $realtime / 1us);
  end

  // Force the main part's LO and HI, or release them for MODEL
  task automatic set_comparator(input comparator_t mode);
    release lo;
    release hi;
    comparator = mode;
    case (mode)
      LO_HIGH, LO_LOW: begin
        forced_lo = mode == LO_HIGH;
        force lo = forced_lo;
      end
      HI_HIGH, HI_LOW: begin
        forced_hi = mode == HI_HIGH;
        force hi = forced_hi;
      end
      RIGHT_AT_SECOND, WRONG_AT_SECOND: begin
        forced_lo = 1'b0;
        forced_hi = 1'b0;
        force lo = forced_lo;
        force hi = forced_hi;
      end
      default: ;
    endcase
  endtask

  // Run the tester's procedure on every part (raise ST, wait for DONE low then high, read PASS)
  logic [PARTS-1:0] finished, passed, pass_while_busy;

  task automatic run_selftest();
    logic [PARTS-1:0] fell;
    fell = '0;
    finished = '0;
    passed = '0;
    pass_while_busy = '0;
    @(posedge clk);
    #1us;
    run_codes.delete();
    st = 1'b1;
    for (int clock = 0; clock < RUN_CLOCKS && finished != '1; clock++) begin
      @(posedge clk);
      #100ns;
      for (int part = 0; part < PARTS; part++) begin
        if (done[part] === 1'b0) begin
          fell[part] = 1'b1;
          if (pass[part] !== 1'b0) pass_while_busy[part] = 1'b1;
        end else if (done[part] === 1'b1 && fell[part] && !finished[part]) begin
          finished[part] = 1'b1;
          passed[part] = pass[part];
        end
      end
    end
    #1us;
    st = 1'b0;
    repeat (3) @(posedge clk);
  endtask

  task automatic expect_run(input int part, input bit good, input string what);
    check(finished[part] === 1'b1, $sformatf("%s: DONE falls and rises again", what));
    check(passed[part] === good, $sformatf("%s: PASS %0d", what, good));
  endtask

  task automatic expect_reset_values(input string what);
    check({inj, swap, sten, pass[MAIN], done[MAIN]} === 5'b0,
          $sformatf("%s: INJ SWAP STEN PASS DONE all 0 (read %b)", what,
                    {inj, swap, sten, pass[MAIN], done[MAIN]}));
  endtask

  string codes_read;
  real offset_ff;
  real pass_low_ff, pass_high_ff;
  real inside_window [2] = '{-5.0, 5.0};
  real beyond_window [2] = '{-11.0, 11.0};

  initial begin
    $display("-- power-up reset");
    rst_n = 1'b0;
    #12us;
    expect_reset_values("in reset");
    rst_n = 1'b1;
    repeat (3) @(posedge clk);

    $display("-- good part at rest offset 0");
    run_selftest();
    expect_run(MAIN, 1'b1, "good part");
    expect_run(CHIP_TOP, 1'b1, "good part through flacap_model_top");
    codes_read = "";
    foreach (run_codes[i]) codes_read = {codes_read, $sformatf(" %b", run_codes[i])};
    check(run_codes.size() == 6 && run_codes[0] == 3'b100 && run_codes[1] == 3'b100
          && run_codes[2] == 3'b110 && run_codes[3] == 3'b110 && run_codes[4] == 3'b111
          && run_codes[5] == 3'b111,
          $sformatf("steps zero, +40, -40 for two strobes each (STEN INJ SWAP:%s)", codes_read));
    check(code === 3'b000, "INJ, SWAP and STEN off after the run");

    $display("-- parts whose step reads wrong");
    expect_run(SMALL_STEP, 1'b0, "step too small (Ct 15 fF)");
    expect_run(LARGE_STEP, 1'b0, "step too large (Cf 120 fF)");

    $display("-- rest offsets");
    foreach (inside_window[i]) begin
      dc_ff = inside_window[i];
      run_selftest();
      expect_run(MAIN, 1'b1, $sformatf("rest offset %+.1f fF", dc_ff));
    end
    foreach (beyond_window[i]) begin
      dc_ff = beyond_window[i];
      run_selftest();
      expect_run(MAIN, 1'b0, $sformatf("rest offset %+.1f fF, beyond the window", dc_ff));
      expect_run(CHIP_TOP, 1'b0, $sformatf("rest offset %+.1f fF through flacap_model_top", dc_ff));
    end

    // Sweep the rest offset to report where PASS holds
    pass_low_ff = 100.0;
    pass_high_ff = -100.0;
    for (int step = -30; step <= 30; step++) begin
      offset_ff = 0.5 * step;
      dc_ff = offset_ff;
      run_selftest();
      if (passed[MAIN] === 1'b1) begin
        if (offset_ff < pass_low_ff) pass_low_ff = offset_ff;
        pass_high_ff = offset_ff;
      end
    end
    $display("PASS holds for rest offsets from %+.1f to %+.1f fF (0.5 fF steps)",
             pass_low_ff, pass_high_ff);
    dc_ff = 0.0;

    $display("-- stuck comparator outputs");
    set_comparator(LO_HIGH);
    run_selftest();
    expect_run(MAIN, 1'b0, "LO stuck high");
    set_comparator(LO_LOW);
    run_selftest();
    expect_run(MAIN, 1'b0, "LO stuck low");
    set_comparator(HI_HIGH);
    run_selftest();
    expect_run(MAIN, 1'b0, "HI stuck high");

    // No step reads above the high threshold on a good part, so a stuck-low HI is invisible
    set_comparator(HI_LOW);
    run_selftest();
    expect_run(MAIN, 1'b1, "HI stuck low on a good part (not visible to the self-test)");
    set_comparator(MODEL);

    $display("-- reading from the second strobe after each code change");
    set_comparator(RIGHT_AT_SECOND);
    run_selftest();
    expect_run(MAIN, 1'b1, "right answer at the second strobe only");
    set_comparator(WRONG_AT_SECOND);
    run_selftest();
    expect_run(MAIN, 1'b0, "wrong answer at the second strobe only");
    set_comparator(MODEL);

    $display("-- pass-then-fail rerun without reset");
    run_selftest();
    expect_run(MAIN, 1'b1, "first run, good part");
    dc_ff = 15.0;
    run_selftest();
    check(pass_while_busy[MAIN] === 1'b0, "rerun: PASS 0 while DONE is low");
    expect_run(MAIN, 1'b0, "rerun, rest offset now 15 fF");
    dc_ff = 0.0;

    $display("-- reset during a run");
    run_selftest();
    expect_run(MAIN, 1'b1, "run before the reset");
    check(pass[MAIN] === 1'b1 && done[MAIN] === 1'b1, "PASS and DONE held after the run");
    #2us;
    rst_n = 1'b0;
    #100ns;
    expect_reset_values("reset while idle after a pass");
    #3us;
    rst_n = 1'b1;
    @(posedge clk);
    #1us;
    st = 1'b1;
    wait (inj === 1'b1);
    #2.5us;
    rst_n = 1'b0;
    #100ns;
    expect_reset_values("reset in the +40 fF step");
    st = 1'b0;
    repeat (3) begin
      @(posedge clk);
      #100ns;
      expect_reset_values("clock in reset");
    end
    #2us;
    rst_n = 1'b1;
    repeat (6) @(posedge clk);
    #100ns;
    expect_reset_values("six clocks after reset with ST low");
    run_selftest();
    expect_run(MAIN, 1'b1, "run after the reset");

    $display("sequencer_tb: %0d failures in %0d checks", failures, checks);
    $finish;
  end

  initial begin
    #100ms;
    $fatal(1, "sequencer_tb: stopped by its 100 ms watchdog");
  end
endmodule
