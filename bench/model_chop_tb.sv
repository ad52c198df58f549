// WIGSA model chopped-reading testbench

`timescale 1ns/1ps

module model_chop_tb;

  // Model parameters, generated at the corner and code
  // The readings run without noise, so its density and seed go unused here.
  /* verilator lint_off UNUSEDPARAM */
  `include "model_params.svh"
  /* verilator lint_on UNUSEDPARAM */

  localparam real NS = 1.0e9;
  localparam real PI = 3.14159265358979;
  localparam real COMMON = 1.1;
  localparam real REF_LEVEL = 1.65;
  localparam real FULL_SCALE = (GAIN_CODE == 2) ? 10.0e-3 : (GAIN_CODE == 1) ? 20.0e-3 : 50.0e-3;
  localparam real SHARE = 0.9;
  localparam real SETTLE_TAUS = 25.0;

  logic clk = 1'b0;
  logic bias_en = 1'b0;
  logic chop = 1'b0;
  real  inp = COMMON;
  real  inn = COMMON;
  real  ref_level = REF_LEVEL;
  real  out;

  wigsa_model #(
    .STAGE1_GAIN_CODE0    ((GAIN_CODE == 0) ? STAGE1_GAIN : 0.0),
    .STAGE1_GAIN_CODE1    ((GAIN_CODE == 1) ? STAGE1_GAIN : 0.0),
    .STAGE1_GAIN_CODE2    ((GAIN_CODE == 2) ? STAGE1_GAIN : 0.0),
    .POLE_HZ_CODE0        (POLE_HZ),
    .POLE_HZ_CODE1        (POLE_HZ),
    .POLE_HZ_CODE2        (POLE_HZ),
    .SECOND_POLE_HZ_CODE0 (SECOND_POLE_HZ),
    .SECOND_POLE_HZ_CODE1 (SECOND_POLE_HZ),
    .SECOND_POLE_HZ_CODE2 (SECOND_POLE_HZ),
    .DELAY_S_CODE0        (DELAY_S),
    .DELAY_S_CODE1        (DELAY_S),
    .DELAY_S_CODE2        (DELAY_S),
    .DIFF_GAIN            (DIFF_GAIN),
    .OFFSET_V             (OFFSET_V),
    .DIFF_OFFSET_V        (DIFF_OFFSET_V),
    .NOISE_V_RTHZ         (0.0),
    .WAKE_S_CODE0         (WAKE_S),
    .WAKE_S_CODE1         (WAKE_S),
    .WAKE_S_CODE2         (WAKE_S),
    .STEP_S               (STEP_S),
    .SEED                 (SEED)
  ) model (
    .CLK      (clk),
    .INP      (inp),
    .INN      (inn),
    .REF      (ref_level),
    .BIAS_EN  (bias_en),
    .CLAMP    (1'b0),
    .GAIN_SEL (2'(GAIN_CODE)),
    .CHOP     (chop),
    .OUT      (out)
  );

  // Model clock, rising at odd multiples of half a step
  initial forever #(STEP_S * NS / 2.0) clk = ~clk;

  // Read one direct and one crossed phase at each input
  // Inputs and CHOP change at falling edges and OUT is read at the falling edge
  // that ends the phase. A phase lasts SETTLE_TAUS time constants of both poles
  // after the excess delay. The model wakes with the bias alone, so it starts at
  // REF and no clamp error is left to decay.
  real phase_s;
  real vd [2];
  real direct [2];
  real crossed [2];
  real reading [2];

  task automatic run_phase(input logic crossed_phase, output real sample);
    int steps;
    steps = $rtoi(phase_s / STEP_S) + 1;
    chop = crossed_phase;
    repeat (steps) @(negedge clk);
    sample = out;
  endtask

  initial begin
    phase_s = DELAY_S + SETTLE_TAUS / (2.0 * PI) * (1.0 / POLE_HZ + 1.0 / SECOND_POLE_HZ);
    vd[0] = SHARE * FULL_SCALE;
    vd[1] = -SHARE * FULL_SCALE;
    repeat (4) @(negedge clk);
    bias_en = 1'b1;

    for (int i = 0; i < 2; i++) begin
      inp = COMMON + vd[i] / 2.0;
      inn = COMMON - vd[i] / 2.0;
      run_phase(1'b0, direct[i]);
      run_phase(1'b1, crossed[i]);
      reading[i] = (direct[i] - crossed[i]) / 2.0;
    end

    // Print the readings and their slope
    $display("phase_s = %.9e", phase_s);
    $display("vd_high = %.9e", vd[0]);
    $display("vd_low = %.9e", vd[1]);
    $display("direct_high = %.9e", direct[0] - REF_LEVEL);
    $display("crossed_high = %.9e", crossed[0] - REF_LEVEL);
    $display("direct_low = %.9e", direct[1] - REF_LEVEL);
    $display("crossed_low = %.9e", crossed[1] - REF_LEVEL);
    $display("reading_high = %.9e", reading[0]);
    $display("reading_low = %.9e", reading[1]);
    $display("chop_slope = %.9e", (reading[0] - reading[1]) / (vd[0] - vd[1]));
    $finish;
  end

endmodule
