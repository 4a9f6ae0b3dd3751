// Sequencer reset test: no unknown output after reset
`timescale 1ns / 1ps
module sequencer_reset_tb;
  localparam realtime HALF_PERIOD = 5us;

  logic clk = 1'b0;
  logic rst_n = 1'bx;
  logic start = 1'bx;
  logic lo = 1'bx;
  logic hi = 1'bx;
  wire inj, swap, sten, pass, done;

  bit watching = 1'b0;
  int samples = 0;
  int unknown_outputs = 0;
  int runs_finished = 0;

  sequencer dut (.clk, .rst_n, .start, .lo, .hi, .inj, .swap, .sten, .pass, .done);

  always #(HALF_PERIOD) clk = ~clk;

  // Comparator stand-in: its SR latches stay unknown until the first strobe with STEN
  always @(negedge clk) if (sten === 1'b1) begin
    lo <= inj;
    hi <= 1'b0;
  end

  // Count each output that is x or z
  task automatic sample_outputs(input string when);
    logic outputs [5];
    string names [5];
    outputs = '{inj, swap, sten, pass, done};
    names = '{"INJ", "SWAP", "STEN", "PASS", "DONE"};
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

  task automatic wait_for_done(input string what);
    int clocks;
    clocks = 0;
    while (done !== 1'b1 && clocks < 30) begin
      @(posedge clk);
      clocks++;
    end
    if (done === 1'b1) runs_finished++;
    $display("%s: DONE %b PASS %b after %0d clocks", what, done, pass, clocks);
  endtask

  initial begin
    $display("-- power-up: RST_N, ST, LO and HI unknown");
    #12us;
    enter_reset();
    repeat (3) @(posedge clk);
    #2us;
    rst_n = 1'b1;
    repeat (4) @(posedge clk);
    #1us;
    start = 1'b0;
    repeat (4) @(posedge clk);

    $display("-- run with LO and HI unknown until the first strobe");
    #1us;
    start = 1'b1;
    wait_for_done("first run");
    #1us;
    start = 1'b0;
    repeat (4) @(posedge clk);

    $display("-- reset in a run, ST, LO and HI unknown through it");
    #1us;
    start = 1'b1;
    wait (inj === 1'b1);
    #2.5us;
    start = 1'bx;
    lo = 1'bx;
    hi = 1'bx;
    enter_reset();
    repeat (3) @(posedge clk);
    #2us;
    rst_n = 1'b1;
    repeat (3) @(posedge clk);
    #1us;
    start = 1'b0;
    repeat (4) @(posedge clk);
    #1us;
    start = 1'b1;
    wait_for_done("run after the reset");
    #1us;
    start = 1'b0;

    $display("-- reset released with ST unknown, then ST high");
    #2us;
    start = 1'bx;
    enter_reset();
    repeat (2) @(posedge clk);
    #2us;
    rst_n = 1'b1;
    repeat (2) @(posedge clk);
    #1us;
    start = 1'b1;
    repeat (10) @(posedge clk);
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
    wait_for_done("run with ST high through the reset");
    repeat (4) @(posedge clk);

    watching = 1'b0;
    #200ns;
    $display("%0d of 3 runs finished", runs_finished);
    $display("sequencer_reset_tb: %0d unknown outputs in %0d samples", unknown_outputs, samples);
    $finish;
  end

  initial begin
    #20ms;
    $fatal(1, "sequencer_reset_tb: stopped by its 20 ms watchdog");
  end
endmodule
