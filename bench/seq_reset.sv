// Sequencer reset test

`timescale 1ns/1ps

module seq_reset;

  localparam int CLOCK_NS = 100;
  localparam int RESET_CYCLES = 3;
  localparam int CHECK_CYCLES = 130;
  localparam int LIMIT_CYCLES = 1000;

  // One sequencer is held asleep by PD and the other is free to wake, so the
  // check cycles cover OFF, WAKE, SETTLE and ON. Each holds a code other than 00,
  // so GAIN_SEL leaves its reset value too, and both chop, so the watch goes on
  // until the awake copy has raised READY and crossed PHASE.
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
  logic [1:0] phase;
  logic [11:0] unknown = '0;
  logic ready_seen = 1'b0;
  logic phase_seen = 1'b0;

  always #(CLOCK_NS / 2) clk = ~clk;

  for (genvar i = 0; i < 2; i++) begin : copy
    wigsa_seq sequencer (
      .clk(clk),
      .rst_n(rst_n),
      .pd(pd[i]),
      .vdda_ok(1'b1),
      .gain(gain[i]),
      .chop_en(1'b1),
      .bias_en(bias_en[i]),
      .clamp(clamp[i]),
      .ready(ready[i]),
      .gain_sel(gain_sel[i]),
      .phase(phase[i])
    );
  end

  // Flag each output of each copy once
  task automatic look(input string when);
    logic [11:0] now;
    string names[6] = '{"BIAS_EN", "CLAMP", "READY", "GAIN_SEL[0]", "GAIN_SEL[1]", "PHASE"};
    now = {phase, gain_sel[AWAKE][1], gain_sel[ASLEEP][1], gain_sel[AWAKE][0], gain_sel[ASLEEP][0],
           ready, clamp, bias_en};
    for (int output_index = 0; output_index < 6; output_index++) begin
      for (int i = 0; i < 2; i++) begin
        int bit_index = 2 * output_index + i;
        string copy_name;
        if (i == ASLEEP) copy_name = "PD-high";
        else copy_name = "PD-low";
        if ($isunknown(now[bit_index]) && !unknown[bit_index]) begin
          unknown[bit_index] = 1'b1;
          $display("%0d ns: %s of the %s copy is %b %s", $time, names[output_index],
                   copy_name, now[bit_index], when);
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
    $display("seq_reset: reset released, watching %0d cycles or more", CHECK_CYCLES);
    for (int cycle = 0; cycle < LIMIT_CYCLES && (cycle < CHECK_CYCLES || !ready_seen || !phase_seen); cycle++) begin
      @(negedge clk);
      look("after reset");
      ready_seen |= (ready[AWAKE] === 1'b1);
      phase_seen |= (phase[AWAKE] === 1'b1);
    end
    // Stop if the PD-low copy never reached ON or never crossed, since those were then not watched
    if (!ready_seen || !phase_seen) begin
      $fatal(1, "seq_reset: the PD-low copy did not reach ON and a crossed phase");
    end
    // Stop if a copy never took its code, since GAIN_SEL then did not move
    if (gain_sel[ASLEEP] !== gain[ASLEEP] || gain_sel[AWAKE] !== gain[AWAKE]) begin
      $fatal(1, "seq_reset: GAIN_SEL did not take the held codes");
    end

    $display("unknown_outputs = %0d", $countones(unknown));
    $finish;
  end

endmodule
