// WIGSA model known-answer testbench

`timescale 1ns/1ps

module model_check_tb;

  localparam real STEP_S = 10.0e-9;
  localparam real REF_V = 1.65;
  localparam real NOISE_SAMPLES = 200000.0;

  logic clk;
  logic bias_en;
  logic clamp;
  real  inp;
  real  inn;
  real  ref_level;
  real  out;
  real  quiet_inp;
  real  chop_inp;
  real  chop_inn;
  real  noisy_out;
  real  twin_out;
  real  other_out;
  real  code_dev [4];

  // Gain 20, offset +1 mV, pole 1 MHz, wake 1 us, no noise
  wigsa_model #(
    .STAGE1_GAIN_CODE0 (10.0), .STAGE1_GAIN_CODE1 (0.0), .STAGE1_GAIN_CODE2 (0.0),
    .POLE_HZ_CODE0 (1.0e6), .SECOND_POLE_HZ_CODE0 (1.0e15), .DELAY_S_CODE0 (0.0),
    .DIFF_GAIN (2.0), .OFFSET_V (1.0e-3), .DIFF_OFFSET_V (0.0),
    .NOISE_V_RTHZ (0.0), .WAKE_S_CODE0 (1.0e-6), .STEP_S (STEP_S), .SEED (1)
  ) quiet (
    .CLK (clk), .INP (inp), .INN (inn), .REF (ref_level),
    .BIAS_EN (bias_en), .CLAMP (clamp), .GAIN_SEL (2'b00), .CHOP (1'b0), .OUT (out)
  );

  // Gains 20, 50 and 100 by code, 1 mV of offset at the difference stage, no noise
  logic [1:0] code;
  real        coded_out;

  wigsa_model #(
    .STAGE1_GAIN_CODE0 (10.0), .STAGE1_GAIN_CODE1 (25.0), .STAGE1_GAIN_CODE2 (50.0),
    .POLE_HZ_CODE0 (1.0e6), .POLE_HZ_CODE1 (1.0e6), .POLE_HZ_CODE2 (1.0e6),
    .SECOND_POLE_HZ_CODE0 (3.0e6), .SECOND_POLE_HZ_CODE1 (3.0e6), .SECOND_POLE_HZ_CODE2 (3.0e6),
    .DELAY_S_CODE0 (0.0), .DELAY_S_CODE1 (0.0), .DELAY_S_CODE2 (0.0),
    .DIFF_GAIN (2.0), .OFFSET_V (0.0), .DIFF_OFFSET_V (1.0e-3), .NOISE_V_RTHZ (0.0), .WAKE_S_CODE0 (1.0e-6),
    .STEP_S (STEP_S), .SEED (1)
  ) coded (
    .CLK (clk), .INP (inp), .INN (inn), .REF (ref_level),
    .BIAS_EN (1'b1), .CLAMP (1'b0), .GAIN_SEL (code), .CHOP (1'b0), .OUT (coded_out)
  );

  // Gains 20, 50 and 100 with wake times of 1, 2 and 4 us by code, no offset or noise
  logic [1:0] wake_code;
  logic       wake_clamp;
  real        wake_inp;
  real        wake_inn;
  real        woken_out;

  wigsa_model #(
    .STAGE1_GAIN_CODE0 (10.0), .STAGE1_GAIN_CODE1 (25.0), .STAGE1_GAIN_CODE2 (50.0),
    .POLE_HZ_CODE0 (1.0e6), .POLE_HZ_CODE1 (1.0e6), .POLE_HZ_CODE2 (1.0e6),
    .SECOND_POLE_HZ_CODE0 (1.0e15), .SECOND_POLE_HZ_CODE1 (1.0e15), .SECOND_POLE_HZ_CODE2 (1.0e15),
    .DELAY_S_CODE0 (0.0), .DELAY_S_CODE1 (0.0), .DELAY_S_CODE2 (0.0),
    .DIFF_GAIN (2.0), .OFFSET_V (0.0), .DIFF_OFFSET_V (0.0), .NOISE_V_RTHZ (0.0),
    .WAKE_S_CODE0 (1.0e-6), .WAKE_S_CODE1 (2.0e-6), .WAKE_S_CODE2 (4.0e-6),
    .STEP_S (STEP_S), .SEED (1)
  ) woken (
    .CLK (clk), .INP (wake_inp), .INN (wake_inn), .REF (ref_level),
    .BIAS_EN (1'b1), .CLAMP (wake_clamp), .GAIN_SEL (wake_code), .CHOP (1'b0), .OUT (woken_out)
  );

  // Same amplifier with 20 nV/rtHz, twice with one seed and once with another
  wigsa_model #(
    .STAGE1_GAIN_CODE0 (10.0), .POLE_HZ_CODE0 (1.0e6), .SECOND_POLE_HZ_CODE0 (1.0e15), .DELAY_S_CODE0 (0.0),
    .DIFF_GAIN (2.0), .OFFSET_V (0.0), .DIFF_OFFSET_V (0.0),
    .NOISE_V_RTHZ (20.0e-9), .WAKE_S_CODE0 (1.0e-6), .STEP_S (STEP_S), .SEED (7)
  ) noisy (
    .CLK (clk), .INP (quiet_inp), .INN (quiet_inp), .REF (ref_level),
    .BIAS_EN (1'b1), .CLAMP (1'b0), .GAIN_SEL (2'b00), .CHOP (1'b0), .OUT (noisy_out)
  );

  wigsa_model #(
    .STAGE1_GAIN_CODE0 (10.0), .POLE_HZ_CODE0 (1.0e6), .SECOND_POLE_HZ_CODE0 (1.0e15), .DELAY_S_CODE0 (0.0),
    .DIFF_GAIN (2.0), .OFFSET_V (0.0), .DIFF_OFFSET_V (0.0),
    .NOISE_V_RTHZ (20.0e-9), .WAKE_S_CODE0 (1.0e-6), .STEP_S (STEP_S), .SEED (7)
  ) twin (
    .CLK (clk), .INP (quiet_inp), .INN (quiet_inp), .REF (ref_level),
    .BIAS_EN (1'b1), .CLAMP (1'b0), .GAIN_SEL (2'b00), .CHOP (1'b0), .OUT (twin_out)
  );

  wigsa_model #(
    .STAGE1_GAIN_CODE0 (10.0), .POLE_HZ_CODE0 (1.0e6), .SECOND_POLE_HZ_CODE0 (1.0e15), .DELAY_S_CODE0 (0.0),
    .DIFF_GAIN (2.0), .OFFSET_V (0.0), .DIFF_OFFSET_V (0.0),
    .NOISE_V_RTHZ (20.0e-9), .WAKE_S_CODE0 (1.0e-6), .STEP_S (STEP_S), .SEED (8)
  ) other (
    .CLK (clk), .INP (quiet_inp), .INN (quiet_inp), .REF (ref_level),
    .BIAS_EN (1'b1), .CLAMP (1'b0), .GAIN_SEL (2'b00), .CHOP (1'b0), .OUT (other_out)
  );

  // Gain 20, offsets of 1 mV at stage 1 and 4 mV at the difference stage, chopped
  // Both offsets stay in the crossed phase and add 28 mV at OUT in either phase.
  logic chop;
  real  chopped_out;

  wigsa_model #(
    .STAGE1_GAIN_CODE0 (10.0), .POLE_HZ_CODE0 (1.0e6), .SECOND_POLE_HZ_CODE0 (1.0e15), .DELAY_S_CODE0 (0.0),
    .DIFF_GAIN (2.0), .OFFSET_V (1.0e-3), .DIFF_OFFSET_V (4.0e-3),
    .NOISE_V_RTHZ (0.0), .WAKE_S_CODE0 (1.0e-6), .STEP_S (STEP_S), .SEED (1)
  ) chopped (
    .CLK (clk), .INP (chop_inp), .INN (chop_inn), .REF (ref_level),
    .BIAS_EN (1'b1), .CLAMP (1'b0), .GAIN_SEL (2'b00), .CHOP (chop), .OUT (chopped_out)
  );

  // Model clock, rising at 5 ns and every 10 ns after
  initial begin
    clk = 1'b0;
    forever #5 clk = ~clk;
  end

  // Step through off, clamp, release, input swap and power-down
  real start;
  real final_out;

  initial begin
    bias_en = 1'b0;
    clamp = 1'b1;
    inp = 1.025;
    inn = 0.975;
    ref_level = REF_V;
    quiet_inp = 1.0;

    #1000;
    $display("off_dev = %.9e", out - REF_V);
    bias_en = 1'b1;

    #2900;
    $display("clamped_dev = %.9e", out - REF_V);

    // Release between edges: 50 edges come in 0.5 us, 100 in 1 us
    #100;
    clamp = 1'b0;
    final_out = REF_V + 20.0 * (0.05 + 1.0e-3);
    #500;
    $display("wake_half_share = %.9e", (out - final_out) / (REF_V - final_out));
    #500;
    $display("wake_full_share = %.9e", (out - final_out) / (REF_V - final_out));

    #3000;
    $display("settled_dev = %.9e", out - REF_V);

    // Swap the inputs, 16 edges come in 160 ns
    start = out;
    inp = 0.975;
    inn = 1.025;
    #160;
    $display("pole_share = %.9e", (out - start) / (REF_V + 20.0 * (-0.05 + 1.0e-3) - start));
    #3840;
    $display("swapped_dev = %.9e", out - REF_V);

    clamp = 1'b1;
    #1;
    $display("reclamped_dev = %.9e", out - REF_V);
    #999;
    clamp = 1'b0;
    bias_en = 1'b0;
    #1000;
    $display("off_unclamped_dev = %.9e", out - REF_V);
  end

  // Read OUT in the direct, crossed and direct phases, 5 us each, at +50 mV
  // 5 us is 31 time constants of the 1 MHz pole.
  real direct_dev;
  real crossed_dev;

  initial begin
    chop = 1'b0;
    chop_inp = 1.125;
    chop_inn = 1.075;
    #5000;
    direct_dev = chopped_out - REF_V;
    chop = 1'b1;
    #5000;
    crossed_dev = chopped_out - REF_V;
    chop = 1'b0;
    #5000;
    $display("direct_dev = %.9e", direct_dev);
    $display("crossed_dev = %.9e", crossed_dev);
    $display("redirect_dev = %.9e", chopped_out - REF_V);
    $display("chopped_reading = %.9e", (direct_dev - crossed_dev) / 2.0);
  end

  // Step the code through 00, 01, 10 and 11, 4 us each
  // The steps start at 8 us, when the input swaps to -50 mV.
  initial begin
    code = 2'b00;
    #8000;
    for (int i = 0; i < 4; i++) begin
      code = 2'(i);
      #4000;
      code_dev[i] = coded_out - REF_V;
    end
    $display("code_dev = %.9e %.9e %.9e %.9e", code_dev[0], code_dev[1], code_dev[2], code_dev[3]);
  end

  // Wake at codes 00, 01, 10 and 11 and read the error left 1 us after release
  // Each code is clamped for 4 us, 25 time constants of its pole, and released
  // between edges, so 100 edges come in the 1 us.
  real wake_share [4];
  real wake_final;

  initial begin
    wake_inp = 1.105;
    wake_inn = 1.095;
    for (int i = 0; i < 4; i++) begin
      wake_code = 2'(i);
      wake_clamp = 1'b1;
      #4000;
      wake_clamp = 1'b0;
      wake_final = REF_V + 2.0 * ((i == 1) ? 25.0 : (i == 2) ? 50.0 : 10.0) * 0.01;
      #1000;
      wake_share[i] = (woken_out - wake_final) / (REF_V - wake_final);
    end
    $display("wake_code_share = %.9e %.9e %.9e %.9e", wake_share[0], wake_share[1], wake_share[2], wake_share[3]);
  end

  // Collect the noise statistics after a 2 us start
  real sum;
  real sum_squares;
  real twin_gap;
  real other_product;
  real count;

  initial begin
    sum = 0.0;
    sum_squares = 0.0;
    twin_gap = 0.0;
    other_product = 0.0;
    count = 0.0;
    #2003;
    while (count < NOISE_SAMPLES) begin
      @(posedge clk);
      #1;
      sum = sum + (noisy_out - REF_V);
      sum_squares = sum_squares + (noisy_out - REF_V) ** 2;
      other_product = other_product + (noisy_out - REF_V) * (other_out - REF_V);
      if ((noisy_out - twin_out) ** 2 > twin_gap) twin_gap = (noisy_out - twin_out) ** 2;
      count = count + 1.0;
    end
    $display("noise_mean = %.9e", sum / count);
    $display("noise_sigma = %.9e", $sqrt(sum_squares / count - (sum / count) ** 2));
    $display("twin_gap = %.9e", $sqrt(twin_gap));
    $display("other_correlation = %.9e", other_product / sum_squares);
    $finish;
  end

endmodule
