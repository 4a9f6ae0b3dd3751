// Sequencer reset test: no unknown output after reset
`timescale 1ns / 1ps
module sequencer_reset_tb;
  localparam realtime HALF_PERIOD = 5us;
  localparam int START_CLOCKS = 5;
  localparam int RUN_CLOCKS = 30;

  logic clk = 1'b0;
  logic rst_n = 1'bx;
  logic start = 1'bx;
  logic lo = 1'bx;
  logic hi = 1'bx;
  wire inj, swap, sten, pass, done;

  bit watching = 1'b0;
  int samples = 0;
  int unknown_outputs = 0;
  int runs_expected = 0;
  int runs_missed = 0;

  sequencer dut (.clk, .rst_n, .start, .lo, .hi, .inj, .swap, .sten, .pass, .done);

  always #(HALF_PERIOD) clk = ~clk;

  // Comparator stand-in: its SR latches stay unknown until the first strobe with STEN
  always @(negedge clk) if (sten === 1'b1) begin
    lo <= inj;
    hi <= 1'b0;
  end

  // Count each output that is x or z, and the start decision too: an unknown decision reads as
  // false in simulation, so it would hide a run that the part could start.
  task automatic sample_outputs(input string when);
    logic outputs [6];
    string names [6];
    outputs = '{inj, swap, sten, pass, done, dut.start_rise};
    names = '{"INJ", "SWAP", "STEN", "PASS", "DONE", "the start decision"};
    samples++;
    foreach (outputs[i]) begin
      if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) begin
        unknown_outputs++;
        $display("UNKNOWN: %s is %b %s (at %.1f us)", names[i], outputs[i], when, $realtime / 1us);
      end
    end
  endtask

  // Read every output shortly after each clock edge
  always @(clk) if (watching) begin
    #100ns;
    sample_outputs("after a clock edge");
  end

  task automatic enter_reset();
    rst_n = 1'b0;
    #10ns;
    watching = 1'b1;
    sample_outputs("as RST_N falls");
  endtask

  // Count a run as missed unless STEN rises within START_CLOCKS and DONE within RUN_CLOCKS
  task automatic expect_run(input string what);
    int clocks;
    bit started;
    clocks = 0;
    runs_expected++;
    while (sten !== 1'b1 && clocks < START_CLOCKS) begin
      @(posedge clk);
      #100ns;
      clocks++;
    end
    started = (sten === 1'b1);
    while (started && done !== 1'b1 && clocks < RUN_CLOCKS) begin
      @(posedge clk);
      #100ns;
      clocks++;
    end
    if (started && done === 1'b1) begin
      $display("%s: DONE %b PASS %b after %0d clocks", what, done, pass, clocks);
    end else begin
      runs_missed++;
      $display("MISSED: %s: %s after %0d clocks (at %.1f us)", what,
               started ? "DONE did not rise" : "STEN did not rise", clocks, $realtime / 1us);
    end
  endtask

  initial begin
    $display("-- power-up: RST_N, ST, LO and HI unknown");
    #12us;
    enter_reset();
    repeat (3) @(posedge clk);
    #1us;
    start = 1'b0;
    #1us;
    rst_n = 1'b1;
    repeat (4) @(posedge clk);

    $display("-- run with LO and HI unknown until the first strobe");
    #1us;
    start = 1'b1;
    expect_run("first run");
    #1us;
    start = 1'b0;
    repeat (4) @(posedge clk);

    $display("-- reset in a run, ST, LO and HI unknown through it, ST low at the release");
    #1us;
    start = 1'b1;
    wait (inj === 1'b1);
    #2.5us;
    start = 1'bx;
    lo = 1'bx;
    hi = 1'bx;
    enter_reset();
    repeat (3) @(posedge clk);
    #1us;
    start = 1'b0;
    #1us;
    rst_n = 1'b1;
    repeat (3) @(posedge clk);
    #1us;
    start = 1'b1;
    expect_run("run after the reset");
    #1us;
    start = 1'b0;
    repeat (4) @(posedge clk);

    // ST settles to a level before the release in each of the next two cases, because the
    // level decides whether the part sees a rise: each is taken in turn.
    $display("-- ST unknown through reset, low at the release, then high");
    #1us;
    start = 1'bx;
    enter_reset();
    repeat (2) @(posedge clk);
    #1us;
    start = 1'b0;
    #1us;
    rst_n = 1'b1;
    repeat (2) @(posedge clk);
    #1us;
    start = 1'b1;
    expect_run("run after ST settled low");
    #1us;
    start = 1'b0;
    repeat (4) @(posedge clk);

    $display("-- ST unknown through reset, high at the release");
    #1us;
    start = 1'bx;
    enter_reset();
    repeat (2) @(posedge clk);
    #1us;
    start = 1'b1;
    #1us;
    rst_n = 1'b1;
    expect_run("run after ST settled high");
    #1us;
    start = 1'b0;
    repeat (4) @(posedge clk);

    $display("-- reset released with ST high");
    #1us;
    start = 1'b1;
    enter_reset();
    repeat (2) @(posedge clk);
    #2us;
    rst_n = 1'b1;
    expect_run("run with ST high through the reset");
    repeat (4) @(posedge clk);

    watching = 1'b0;
    #200ns;
    $display("sequencer_reset_tb: %0d runs missed of %0d", runs_missed, runs_expected);
    $display("sequencer_reset_tb: %0d unknown outputs in %0d samples", unknown_outputs, samples);
    $finish;
  end

  initial begin
    #20ms;
    $fatal(1, "sequencer_reset_tb: stopped by its 20 ms watchdog");
  end
endmodule
