// WIGSA model frequency-response testbench

`timescale 1ns/1ps

module model_tone_tb;

  // Model parameters and tones, generated at the corner and code
  // The tones run without noise or offset, so those parameters go unused here.
  /* verilator lint_off UNUSEDPARAM */
  `include "model_params.svh"
  /* verilator lint_on UNUSEDPARAM */
  `include "model_tones.svh"

  localparam real NS = 1.0e9;
  localparam real PI = 3.14159265358979;
  localparam real AMPLITUDE = 1.0e-3;
  localparam real COMMON = 1.1;
  localparam real REF_LEVEL = 1.65;
  localparam real MEASURE_S = 20.0e-6;
  localparam real SETTLE_TAUS = 12.0;
  localparam real SLOWER_POLE_HZ = (POLE_HZ < SECOND_POLE_HZ) ? POLE_HZ : SECOND_POLE_HZ;

  logic clk = 1'b0;
  logic bias_en = 1'b0;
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
    .OFFSET_V             (0.0),
    .DIFF_OFFSET_V        (0.0),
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
    .CHOP     (1'b0),
    .OUT      (out)
  );

  // Model clock, rising at odd multiples of half a step
  initial forever #(STEP_S * NS / 2.0) clk = ~clk;

  // Drive each tone and correlate OUT with it
  // The input is set at a falling edge to its value at the next rising edge, where
  // the model samples it, and OUT is read at falling edges. Each tone first settles
  // for SETTLE_TAUS time constants of the slower pole, then is measured over a whole
  // number of periods.
  initial begin
    real omega;
    real now;
    real sum_sin;
    real sum_cos;
    int  periods;
    int  samples;
    int  settle_steps;

    settle_steps = $rtoi(SETTLE_TAUS / (2.0 * PI * SLOWER_POLE_HZ * STEP_S)) + 1;
    repeat (4) @(negedge clk);
    bias_en = 1'b1;

    for (int tone = 0; tone < TONE_COUNT; tone++) begin
      omega = 2.0 * PI * TONE_HZ[tone];
      periods = $rtoi(MEASURE_S * TONE_HZ[tone]) + 2;
      samples = $rtoi(periods / (TONE_HZ[tone] * STEP_S) + 0.5);
      sum_sin = 0.0;
      sum_cos = 0.0;
      for (int step = 0; step < settle_steps + samples; step++) begin
        @(negedge clk);
        now = $realtime / NS;
        if (step >= settle_steps) begin
          sum_sin = sum_sin + (out - ref_level) * $sin(omega * now);
          sum_cos = sum_cos + (out - ref_level) * $cos(omega * now);
        end
        inp = COMMON + 0.5 * AMPLITUDE * $sin(omega * (now + STEP_S / 2.0));
        inn = COMMON - 0.5 * AMPLITUDE * $sin(omega * (now + STEP_S / 2.0));
      end

      // Print gain and phase lag in degrees
      $display("tone %.9e %.9e %.9e", TONE_HZ[tone],
               2.0 * $sqrt(sum_sin ** 2 + sum_cos ** 2) / (samples * AMPLITUDE),
               180.0 / PI * $atan2(-sum_cos, sum_sin));
    end
    $finish;
  end

endmodule
