`timescale 1ns / 1ps
// Flacap channel model

module flacap_model #(
    parameter real    VREF_V               = 0.9,     // excitation reference, V
    parameter real    C0_FF                = 500.0,   // sensor's rest capacitance per half, fF
    parameter real    CP_FF                = 1000.0,  // sensor's parasitic to VSS per sense node, fF
    parameter real    CF_FF                = 150.0,   // feedback capacitance, mean of the two sides, fF
    parameter real    CF_DIFF_FF           = 0.0,     // P side less N side
    parameter real    CCC_FF               = 500.0,   // common-mode compensation capacitor, mean, fF
    parameter real    CCC_DIFF_FF          = 0.0,
    parameter real    CT_FF                = 20.0,    // self-test capacitor, mean, fF
    parameter real    CT_DIFF_FF           = 0.0,
    parameter real    CREST_FF             = 30.0,    // rest of the sense node (OTA gate, switches, wiring), fF
    parameter real    CREST_DIFF_FF        = 0.0,
    parameter real    CA_GAIN              = 1.0e4,   // charge-amplifier OTA gain at zero swing
    parameter real    CA_GAIN_K1           = 0.0,     // its fall with swing v: A0 / (1 + K1 v + ... + K4 v^4)
    parameter real    CA_GAIN_K2           = 0.0,
    parameter real    CA_GAIN_K3           = 0.0,
    parameter real    CA_GAIN_K4           = 0.0,
    parameter real    SH_CS_FF             = 1000.0,  // S&H input capacitance per side, fF
    parameter real    SH_CFB_FF            = 1000.0,  // S&H feedback capacitance per side, fF
    parameter real    SH_CIN_FF            = 70.0,    // rest of the S&H virtual ground, fF
    parameter real    SH_GAIN              = 1.0e4,   // S&H OTA gain at zero swing
    parameter real    SH_GAIN_K1           = 0.0,
    parameter real    SH_GAIN_K2           = 0.0,
    parameter real    SH_GAIN_K3           = 0.0,
    parameter real    SH_GAIN_K4           = 0.0,
    parameter real    TAU_NS               = 200.0,   // settling time constant of the held output
    parameter real    PEX_DELAY_NS         = 800.0,   // CLK fall to the start of the charge transfer
    parameter real    BIAS_STARTUP_US      = 10.0,    // bias start-up from the release of PD
    parameter integer WAKE_PERIODS         = 2,       // CLK rises from the release of PD to WAKE's fall
    parameter real    NOISE_CA_MV          = 0.78,    // rms per sample, differential output
    parameter real    NOISE_SH_AUTOZERO_MV = 0.2,
    parameter real    NOISE_SH_SWITCH_MV   = 0.2,
    parameter real    NOISE_SH_P2_MV       = 0.1,
    parameter real    NOISE_SH_HOLD_MV     = 0.1,
    parameter integer NOISE_ON             = 1,
    parameter integer NOISE_SEED           = 1
) (
    input  logic clk,
    input  logic pd,
    input  real  dc_ff,
    input  logic inj,
    input  logic swap,
    input  logic sten,
    output real  vout,
    output logic lo,
    output logic hi
);
  localparam real LO_THRESHOLD_V = VREF_V * 16.0 / 75.0;
  localparam real HI_THRESHOLD_V = VREF_V * 24.0 / 75.0;
  localparam real SH_BETA = SH_CFB_FF / (SH_CS_FF + SH_CFB_FF + SH_CIN_FF);

  logic   inj_q, swap_q, sten_q;
  logic   ready;
  integer wake_count;
  realtime pd_release, p2_start;

  integer seed_ca          = NOISE_SEED;
  integer seed_sh_autozero = NOISE_SEED + 1;
  integer seed_sh_switch   = NOISE_SEED + 2;
  integer seed_sh_p2       = NOISE_SEED + 3;
  integer seed_sh_hold     = NOISE_SEED + 4;

  // OTA gain against the differential output swing v, V
  function automatic real ca_gain(input real v);
    return CA_GAIN / (1.0 + v * (CA_GAIN_K1 + v * (CA_GAIN_K2 + v * (CA_GAIN_K3 + v * CA_GAIN_K4))));
  endfunction

  function automatic real sh_gain(input real v);
    return SH_GAIN / (1.0 + v * (SH_GAIN_K1 + v * (SH_GAIN_K2 + v * (SH_GAIN_K3 + v * SH_GAIN_K4))));
  endfunction

  // Sum the charge that EX, EXB and the test line put on each sense node at PEX (fC). The loop
  // holds only the difference of the two nodes, so the common-mode part (C0 - Ccc) VREF lifts
  // both by its share of their capacitance, and the sensor sees that much less excitation;
  // unequal sides turn part of it into offset. The output solves v = drive / (beta + 1/A(v)) by
  // iteration: the loop error is below 1 %, so a few passes settle it far below a microvolt.
  function automatic real charge_amplifier(input real dc_ff, input integer test);
    real cf_p    = CF_FF + CF_DIFF_FF / 2.0;
    real cf_n    = CF_FF - CF_DIFF_FF / 2.0;
    real ccc_p   = CCC_FF + CCC_DIFF_FF / 2.0;
    real ccc_n   = CCC_FF - CCC_DIFF_FF / 2.0;
    real ct_p    = CT_FF + CT_DIFF_FF / 2.0;
    real ct_n    = CT_FF - CT_DIFF_FF / 2.0;
    real total_p = C0_FF + dc_ff / 2.0 + CP_FF + cf_p + ccc_p + ct_p + CREST_FF + CREST_DIFF_FF / 2.0;
    real total_n = C0_FF - dc_ff / 2.0 + CP_FF + cf_n + ccc_n + ct_n + CREST_FF - CREST_DIFF_FF / 2.0;
    real charge_p = VREF_V * (C0_FF + dc_ff / 2.0 - ccc_p + test * ct_p);
    real charge_n = VREF_V * (C0_FF - dc_ff / 2.0 - ccc_n - test * ct_n);
    real drive   = charge_p / total_p - charge_n / total_n;
    real beta    = (cf_p / total_p + cf_n / total_n) / 2.0;
    real v       = drive / beta;
    repeat (6) v = drive / (beta + 1.0 / ca_gain(v));
    return v;
  endfunction

  function automatic real sample_and_hold(input real vin);
    real ideal = vin * SH_CS_FF / SH_CFB_FF;
    real v = ideal;
    repeat (6) v = ideal / (1.0 + 1.0 / (sh_gain(v) * SH_BETA));
    return v;
  endfunction

  // Draw each noise term from its own seed, in micro-sigma steps, because $dist_normal is
  // integer-valued.
  function automatic real noise_v();
    real sum_mv = 0.0;
    if (NOISE_ON != 0) begin
      sum_mv += NOISE_CA_MV * $dist_normal(seed_ca, 0, 1000000) / 1.0e6;
      sum_mv += NOISE_SH_AUTOZERO_MV * $dist_normal(seed_sh_autozero, 0, 1000000) / 1.0e6;
      sum_mv += NOISE_SH_SWITCH_MV * $dist_normal(seed_sh_switch, 0, 1000000) / 1.0e6;
      sum_mv += NOISE_SH_P2_MV * $dist_normal(seed_sh_p2, 0, 1000000) / 1.0e6;
      sum_mv += NOISE_SH_HOLD_MV * $dist_normal(seed_sh_hold, 0, 1000000) / 1.0e6;
    end
    return sum_mv * 1.0e-3;
  endfunction

  // latch the self-test code while P1 (PD holds the P1 state)
  always @* begin
    if (clk || pd) begin
      inj_q  = inj;
      swap_q = swap;
      sten_q = sten;
    end
  end

  // count the wake periods from the release of PD
  always @(posedge pd) begin
    wake_count = 0;
    ready      = 1'b0;
    vout       = 0.0;
  end

  always @(negedge pd) pd_release = $realtime;

  initial begin
    wake_count = 0;
    ready      = 1'b0;
    vout       = 0.0;
    pd_release = 0.0;
    p2_start   = 0.0;
    lo         = 1'b0;
    hi         = 1'b0;
  end

  // start the charge transfer
  always @(negedge clk) if (!pd) p2_start = $realtime;

  // hold the new sample at the end of P2
  always @(posedge clk) begin : hold
    integer test;
    real settled, settle_ns;
    if (!pd) begin
      if (wake_count < WAKE_PERIODS) wake_count = wake_count + 1;
      ready = (wake_count >= WAKE_PERIODS) && (p2_start - pd_release >= BIAS_STARTUP_US * 1000.0);
      test      = inj_q ? (swap_q ? -1 : 1) : 0;
      settled   = sample_and_hold(charge_amplifier(dc_ff, test));
      settle_ns = $realtime - p2_start - PEX_DELAY_NS;
      if (settle_ns < 0.0) settle_ns = 0.0;
      if (ready) vout = settled * (1.0 - $exp(-settle_ns / TAU_NS)) + noise_v();
      else vout = 0.0;
    end
  end

  // strobe the window comparator at CLK's fall; its SR latches are reset while STEN is off
  always @(negedge clk or posedge pd or negedge sten_q) begin
    if (pd || !sten_q) begin
      lo <= 1'b0;
      hi <= 1'b0;
    end else if (!clk) begin
      lo <= (swap_q ? -vout : vout) > LO_THRESHOLD_V;
      hi <= (swap_q ? -vout : vout) > HI_THRESHOLD_V;
    end
  end
endmodule

// The channel with its sequencer, as on the chip
// It takes the channel's whole parameter set, so that a parameter file of one corner
// (model_params.svh) sets the part as it sets the channel alone.
module flacap_model_top #(
    parameter real    VREF_V               = 0.9,     // excitation reference, V
    parameter real    C0_FF                = 500.0,   // sensor's rest capacitance per half, fF
    parameter real    CP_FF                = 1000.0,  // sensor's parasitic to VSS per sense node, fF
    parameter real    CF_FF                = 150.0,   // feedback capacitance, mean of the two sides, fF
    parameter real    CF_DIFF_FF           = 0.0,     // P side less N side
    parameter real    CCC_FF               = 500.0,   // common-mode compensation capacitor, mean, fF
    parameter real    CCC_DIFF_FF          = 0.0,
    parameter real    CT_FF                = 20.0,    // self-test capacitor, mean, fF
    parameter real    CT_DIFF_FF           = 0.0,
    parameter real    CREST_FF             = 30.0,    // rest of the sense node (OTA gate, switches, wiring), fF
    parameter real    CREST_DIFF_FF        = 0.0,
    parameter real    CA_GAIN              = 1.0e4,   // charge-amplifier OTA gain at zero swing
    parameter real    CA_GAIN_K1           = 0.0,     // its fall with swing v: A0 / (1 + K1 v + ... + K4 v^4)
    parameter real    CA_GAIN_K2           = 0.0,
    parameter real    CA_GAIN_K3           = 0.0,
    parameter real    CA_GAIN_K4           = 0.0,
    parameter real    SH_CS_FF             = 1000.0,  // S&H input capacitance per side, fF
    parameter real    SH_CFB_FF            = 1000.0,  // S&H feedback capacitance per side, fF
    parameter real    SH_CIN_FF            = 70.0,    // rest of the S&H virtual ground, fF
    parameter real    SH_GAIN              = 1.0e4,   // S&H OTA gain at zero swing
    parameter real    SH_GAIN_K1           = 0.0,
    parameter real    SH_GAIN_K2           = 0.0,
    parameter real    SH_GAIN_K3           = 0.0,
    parameter real    SH_GAIN_K4           = 0.0,
    parameter real    TAU_NS               = 200.0,   // settling time constant of the held output
    parameter real    PEX_DELAY_NS         = 800.0,   // CLK fall to the start of the charge transfer
    parameter real    BIAS_STARTUP_US      = 10.0,    // bias start-up from the release of PD
    parameter integer WAKE_PERIODS         = 2,       // CLK rises from the release of PD to WAKE's fall
    parameter real    NOISE_CA_MV          = 0.78,    // rms per sample, differential output
    parameter real    NOISE_SH_AUTOZERO_MV = 0.2,
    parameter real    NOISE_SH_SWITCH_MV   = 0.2,
    parameter real    NOISE_SH_P2_MV       = 0.1,
    parameter real    NOISE_SH_HOLD_MV     = 0.1,
    parameter integer NOISE_ON             = 1,
    parameter integer NOISE_SEED           = 1
) (
    input  logic clk,
    input  logic pd,
    input  logic st,
    input  logic rst_n,
    input  real  dc_ff,
    output real  vout,
    output logic pass,
    output logic done
);
  logic inj, swap, sten, lo, hi;

  flacap_model #(
      .VREF_V(VREF_V),
      .C0_FF(C0_FF),
      .CP_FF(CP_FF),
      .CF_FF(CF_FF),
      .CF_DIFF_FF(CF_DIFF_FF),
      .CCC_FF(CCC_FF),
      .CCC_DIFF_FF(CCC_DIFF_FF),
      .CT_FF(CT_FF),
      .CT_DIFF_FF(CT_DIFF_FF),
      .CREST_FF(CREST_FF),
      .CREST_DIFF_FF(CREST_DIFF_FF),
      .CA_GAIN(CA_GAIN),
      .CA_GAIN_K1(CA_GAIN_K1),
      .CA_GAIN_K2(CA_GAIN_K2),
      .CA_GAIN_K3(CA_GAIN_K3),
      .CA_GAIN_K4(CA_GAIN_K4),
      .SH_CS_FF(SH_CS_FF),
      .SH_CFB_FF(SH_CFB_FF),
      .SH_CIN_FF(SH_CIN_FF),
      .SH_GAIN(SH_GAIN),
      .SH_GAIN_K1(SH_GAIN_K1),
      .SH_GAIN_K2(SH_GAIN_K2),
      .SH_GAIN_K3(SH_GAIN_K3),
      .SH_GAIN_K4(SH_GAIN_K4),
      .TAU_NS(TAU_NS),
      .PEX_DELAY_NS(PEX_DELAY_NS),
      .BIAS_STARTUP_US(BIAS_STARTUP_US),
      .WAKE_PERIODS(WAKE_PERIODS),
      .NOISE_CA_MV(NOISE_CA_MV),
      .NOISE_SH_AUTOZERO_MV(NOISE_SH_AUTOZERO_MV),
      .NOISE_SH_SWITCH_MV(NOISE_SH_SWITCH_MV),
      .NOISE_SH_P2_MV(NOISE_SH_P2_MV),
      .NOISE_SH_HOLD_MV(NOISE_SH_HOLD_MV),
      .NOISE_ON(NOISE_ON),
      .NOISE_SEED(NOISE_SEED)
  ) channel (
      .clk, .pd, .dc_ff, .inj, .swap, .sten, .vout, .lo, .hi
  );

  sequencer control (
      .clk, .rst_n, .start(st), .lo, .hi, .inj, .swap, .sten, .pass, .done
  );
endmodule
