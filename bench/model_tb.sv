// WIGSA model wake-up testbench

`timescale 1ns/1ps

module model_tb;

  // Model parameters and wake timing, generated at the corner and code
  `include "model_params.svh"
  `include "model_wake.svh"

  localparam real NS = 1.0e9;

  logic clk;
  logic model_clk;
  logic rst_n;
  logic pd;
  logic bias_en;
  logic clamp;
  logic ready;
  logic [1:0] gain_sel;
  logic phase;
  real  inp;
  real  inn;
  real  ref_level = REF;
  real  out;

  // The sequencer passes the code and the chopper's phase to the model, chopping off
  wigsa_seq sequencer (
    .clk      (clk),
    .rst_n    (rst_n),
    .pd       (pd),
    .vdda_ok  (1'b1),
    .gain     (2'(GAIN_CODE)),
    .chop_en  (1'b0),
    .bias_en  (bias_en),
    .clamp    (clamp),
    .ready    (ready),
    .gain_sel (gain_sel),
    .phase    (phase)
  );

  // The codes not under test get no gain and ten times the wake time, so that a
  // wrong decode shows as a gross gain or wake error.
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
    .NOISE_V_RTHZ         (NOISE_V_RTHZ),
    .WAKE_S_CODE0         ((GAIN_CODE == 0) ? WAKE_S : 10.0 * WAKE_S),
    .WAKE_S_CODE1         ((GAIN_CODE == 1) ? WAKE_S : 10.0 * WAKE_S),
    .WAKE_S_CODE2         ((GAIN_CODE == 2) ? WAKE_S : 10.0 * WAKE_S),
    .STEP_S               (STEP_S),
    .SEED                 (SEED)
  ) model (
    .CLK      (model_clk),
    .INP      (inp),
    .INN      (inn),
    .REF      (ref_level),
    .BIAS_EN  (bias_en),
    .CLAMP    (clamp),
    .GAIN_SEL (gain_sel),
    .CHOP     (phase),
    .OUT      (out)
  );

  // Clocks
  // The sequencer clock first rises half a period in, as in the wake deck. The model
  // clock rises at odd multiples of half its step, so it never meets a sequencer edge.
  initial begin
    clk = 1'b0;
    #(T_CLOCK * NS / 2.0);
    forever begin
      clk = 1'b1;
      #(T_CLOCK * NS / 2.0);
      clk = 1'b0;
      #(T_CLOCK * NS / 2.0);
    end
  end

  initial begin
    model_clk = 1'b0;
    forever #(STEP_S * NS / 2.0) model_clk = ~model_clk;
  end

  // Reset and power-down release
  initial begin
    rst_n = 1'b0;
    pd = 1'b1;
    #(T_CLOCK * NS);
    rst_n = 1'b1;
    #((T_RELEASE - T_CLOCK) * NS);
    pd = 1'b0;
  end

  // Input plateaus, moved by a ramp of T_EDGE
  function automatic real ramp(input real from, input real to, input real now);
    if (now <= T_MOVE) return from;
    if (now >= T_MOVE + T_EDGE) return to;
    return from + (to - from) * (now - T_MOVE) / T_EDGE;
  endfunction

  // Write the waveforms as the wake deck does, logic at DVDD
  // Rows fall halfway between nanoseconds, where no clock edge lies, so a CLAMP
  // or READY edge interpolates to its own time.
  localparam real DVDD = 1.2;

  function automatic real level(input logic value);
    return value ? DVDD : 0.0;
  endfunction

  int table_file;

  task automatic write_row;
    $fwrite(table_file, "%.9e %.9e %.9e %.9e %.3f %.3f %.3f %.9e\n",
            $realtime / NS, out, ref_level, inp - inn, level(ready), level(clamp), DVDD, model.amplified);
  endtask

  initial begin
    real now;
    table_file = $fopen("model_wake.txt", "w");
    if (table_file == 0) begin
      $display("model_tb: cannot write model_wake.txt");
      $fatal(1);
    end
    $fwrite(table_file, "time vout vref vdiff ready clamp dvdd vsettled\n");
    #0.5;
    forever begin
      now = $realtime / NS;
      inp = ramp(VCM1 + VD1 / 2.0, VCM2 + VD2 / 2.0, now);
      inn = ramp(VCM1 - VD1 / 2.0, VCM2 - VD2 / 2.0, now);
      write_row();
      #1.0;
    end
  end

  // Read OUT at READY
  initial begin
    @(posedge ready);
    $display("ready_s = %.9e", $realtime / NS);
    $display("out_ready = %.9e", out);
    $display("vd_ready = %.9e", inp - inn);
    if ($realtime / NS > T_MOVE) begin
      $display("model_tb: READY rises after the first plateau ends");
      $fatal(1);
    end
  end

  // Read OUT at the end of the run
  initial begin
    #(T_STOP * NS);
    if (ready !== 1'b1) begin
      $display("model_tb: READY is not high at the end of the run");
      $fatal(1);
    end
    $display("out_end = %.9e", out);
    $display("vd_end = %.9e", inp - inn);

    // End the table at T_STOP, which the wake reads require of a run
    write_row();
    $fclose(table_file);
    $finish;
  end

endmodule
