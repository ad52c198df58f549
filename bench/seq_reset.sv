// Sequencer reset test

`timescale 1ns/1ps

module seq_reset;

  localparam int CLOCK_NS = 100;
  localparam int RESET_CYCLES = 3;
  localparam int CHECK_CYCLES = 130;

  // One sequencer is held asleep by PD and the other is free to wake, so the
  // check cycles cover OFF, WAKE, SETTLE and ON. Each holds a code other than 00,
  // so GAIN_SEL leaves its reset value too.
  localparam int ASLEEP = 0;
  localparam int AWAKE = 1;

  logic clk = 1'b0;
  logic rst_n = 1'b1;
  logic [1:0] pd = 2'b01;
  logic [1:0] bias_en;
  logic [1:0] clamp;
  logic [1:0] ready;
  logic [1:0] gain [2] = '{2'b01, 2'b10};
  logic [1:0] gain_sel [2];
  logic [9:0] unknown = '0;

  always #(CLOCK_NS / 2) clk = ~clk;

  for (genvar i = 0; i < 2; i++) begin : copy
    wigsa_seq sequencer (
      .clk(clk),
      .rst_n(rst_n),
      .pd(pd[i]),
      .vdda_ok(1'b1),
      .gain(gain[i]),
      .bias_en(bias_en[i]),
      .clamp(clamp[i]),
      .ready(ready[i]),
      .gain_sel(gain_sel[i])
    );
  end

  // Flag each output of each copy once
  task automatic look(input string phase);
    logic [9:0] now;
    string names[5] = '{"BIAS_EN", "CLAMP", "READY", "GAIN_SEL[0]", "GAIN_SEL[1]"};
    now = {gain_sel[AWAKE][1], gain_sel[ASLEEP][1], gain_sel[AWAKE][0], gain_sel[ASLEEP][0],
           ready, clamp, bias_en};
    for (int output_index = 0; output_index < 5; output_index++) begin
      for (int i = 0; i < 2; i++) begin
        int bit_index = 2 * output_index + i;
        string copy_name;
        if (i == ASLEEP) copy_name = "PD-high";
        else copy_name = "PD-low";
        if ($isunknown(now[bit_index]) && !unknown[bit_index]) begin
          unknown[bit_index] = 1'b1;
          $display("%0d ns: %s of the %s copy is %b %s", $time, names[output_index],
                   copy_name, now[bit_index], phase);
        end
      end
    end
  endtask

  initial begin
    // Assert reset between clock edges
    #(CLOCK_NS / 4);
    $display("seq_reset: reset asserted with PD high and low");
    rst_n = 1'b0;
    #1;
    look("in reset");
    repeat (RESET_CYCLES) begin
      @(negedge clk);
      look("in reset");
    end

    // Release and watch every cycle
    rst_n = 1'b1;
    $display("seq_reset: reset released, watching %0d cycles", CHECK_CYCLES);
    repeat (CHECK_CYCLES) begin
      @(negedge clk);
      look("after reset");
    end
    // Stop if the PD-low copy never reached ON, since ON was then not watched
    if (ready[AWAKE] === 1'b0) begin
      $fatal(1, "seq_reset: the PD-low copy did not reach ON");
    end
    // Stop if a copy never took its code, since GAIN_SEL then did not move
    if (gain_sel[ASLEEP] !== gain[ASLEEP] || gain_sel[AWAKE] !== gain[AWAKE]) begin
      $fatal(1, "seq_reset: GAIN_SEL did not take the held codes");
    end

    $display("unknown_outputs = %0d", $countones(unknown));
    $finish;
  end

endmodule
