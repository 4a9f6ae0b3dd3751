`timescale 1ns / 1ps
// Flacap model testbench: linearity sweep and noise record

// The parameters come from model_params.svh, which scripts/model_bench.py writes from the block
// runs of one corner.
module flacap_tb;
  parameter integer NOISE_ON = 1;

  logic   clk = 1'b1;
  logic   pd = 1'b1;
  real    dc_ff = 0.0;
  real    vout;
  logic   lo, hi;
  integer points, samples, periods;
  real    span_ff, value;

  flacap_model #(
`include "model_params.svh"
      , .NOISE_ON(NOISE_ON)
  ) dut (
      .clk, .pd, .dc_ff, .inj(1'b0), .swap(1'b0), .sten(1'b0), .vout, .lo, .hi
  );

  // run CLK at 100 kHz, P1 first
  always #5000 clk = ~clk;

  // set dC in P1 and read the sample that it makes one period later, before CLK falls
  task automatic take(input real value);
    @(posedge clk);
    #1000 dc_ff = value;
    @(posedge clk);
    #4900;
  endtask

  // +points=N sweeps dC over +/-span_ff in N steps; +samples=N records N samples at dC = 0
  initial begin
    if (!$value$plusargs("points=%d", points)) points = 0;
    if (!$value$plusargs("samples=%d", samples)) samples = 0;
    if (!$value$plusargs("span_ff=%g", span_ff)) span_ff = 60.0;
    if (points < 2 && samples < 1) $fatal(1, "flacap_tb: give +points=N (N >= 2) or +samples=N");

    // release PD and wait for the first valid sample
    #1000 pd = 1'b0;
    periods = 0;
    while (!dut.ready) begin
      @(posedge clk);
      periods = periods + 1;
      if (periods > 100) $fatal(1, "flacap_tb: no valid sample 100 periods after PD");
    end
    $display("wake_periods_seen = %0d", periods);

    // sweep dC
    for (int k = 0; k < points; k++) begin
      value = -span_ff + 2.0 * span_ff * k / (points - 1);
      take(value);
      $display("point_dc_ff = %.9e", value);
      $display("point_held_v = %.9e", vout);
    end

    // record samples at rest
    for (int k = 0; k < samples; k++) begin
      take(0.0);
      $display("sample_v = %.9e", vout);
    end
    $finish;
  end
endmodule
