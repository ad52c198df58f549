// Sequencer testbench with the amplifier model

`timescale 1ns/1ps

module seq_bench #(
  parameter int WAKE_CYCLES = 30,
  parameter int SETTLE_CYCLES = 50
);

  localparam int CLOCK_NS = 100;
  localparam int MODEL_STEP_NS = 10;
  localparam int OFF_LATENCY = 4;
  localparam int READY_LIMIT = WAKE_CYCLES + SETTLE_CYCLES + 10;
  localparam int HOLD_CYCLES = 100;
  localparam int AVERAGE_CYCLES = 16;
  localparam real SETTLE_SHARE = 0.005;
  localparam real REF_V = 1.65;
  localparam real COMMON_V = 1.1;

  logic clk = 1'b0;
  logic model_clk = 1'b0;
  logic rst_n = 1'b1;
  logic pd = 1'b1;
  logic vdda_ok = 1'b1;
  logic bias_en;
  logic clamp;
  logic ready;
  real inp = COMMON_V;
  real inn = COMMON_V;
  real ref_v = REF_V;
  real out;

  int failures = 0;

  wigsa_seq #(
    .WAKE_CYCLES(WAKE_CYCLES),
    .SETTLE_CYCLES(SETTLE_CYCLES)
  ) sequencer (
    .clk(clk),
    .rst_n(rst_n),
    .pd(pd),
    .vdda_ok(vdda_ok),
    .bias_en(bias_en),
    .clamp(clamp),
    .ready(ready)
  );

  wigsa_model #(
    .STEP_S(MODEL_STEP_NS * 1.0e-9),
    .SEED(11)
  ) amplifier (
    .CLK(model_clk),
    .INP(inp),
    .INN(inn),
    .REF(ref_v),
    .BIAS_EN(bias_en),
    .CLAMP(clamp),
    .OUT(out)
  );

  // Clocks
  // The model clock starts 1 ns late so that its edges never meet the sequencer's.
  always #(CLOCK_NS / 2) clk = ~clk;

  initial begin
    #1;
    forever #(MODEL_STEP_NS / 2) model_clk = ~model_clk;
  end

  task automatic fail(input string what);
    failures++;
    $display("%0d ns: FAIL %s", $time, what);
  endtask

  function automatic string outputs();
    return $sformatf("BIAS_EN %0b CLAMP %0b READY %0b", bias_en, clamp, ready);
  endfunction

  function automatic bit is_off();
    return !bias_en && clamp && !ready;
  endfunction

  // Watch the clamp against bias enable
  // The clamp may fall only after BIAS_EN and CLAMP have both been high for
  // WAKE_CYCLES, and READY only with the clamp released.
  int wake_dwell = 0;
  logic clamp_before = 1'b1;

  always @(negedge clk) begin
    if (!rst_n) begin
      wake_dwell = 0;
      clamp_before = 1'b1;
    end else begin
      if (!bias_en) begin
        wake_dwell = 0;
      end else if (clamp) begin
        wake_dwell++;
      end
      if (!clamp && !bias_en) begin
        fail("clamp released with BIAS_EN low");
      end
      if (clamp_before && !clamp && wake_dwell < WAKE_CYCLES) begin
        fail($sformatf("clamp released after %0d cycles of BIAS_EN, %0d needed",
                       wake_dwell, WAKE_CYCLES));
      end
      if (ready && (clamp || !bias_en)) begin
        fail($sformatf("READY high with %s", outputs()));
      end
      clamp_before = clamp;
    end
  end

  // Catch OUT at the READY edge
  real out_at_ready;
  int ready_edges = 0;

  always @(posedge ready) begin
    out_at_ready = out;
    ready_edges++;
  end

  // Check that OUT had settled at READY
  // The final value is the mean of the last AVERAGE_CYCLES samples of a hold
  // of HOLD_CYCLES, so that the model's noise does not move it.
  task automatic expect_ready(input string scenario);
    int edges_before;
    int cycle;
    real total;
    real settled;
    real band;

    edges_before = ready_edges;
    for (cycle = 0; cycle < READY_LIMIT && ready_edges == edges_before; cycle++) begin
      @(negedge clk);
    end
    if (ready_edges == edges_before) begin
      fail($sformatf("%s: READY not raised within %0d cycles", scenario, READY_LIMIT));
      return;
    end

    total = 0.0;
    for (cycle = 0; cycle < HOLD_CYCLES; cycle++) begin
      @(negedge clk);
      if (!ready) begin
        fail($sformatf("%s: READY fell while PD was low", scenario));
        return;
      end
      if (cycle >= HOLD_CYCLES - AVERAGE_CYCLES) begin
        total += out;
      end
    end
    settled = total / AVERAGE_CYCLES;
    band = SETTLE_SHARE * ((settled > ref_v) ? settled - ref_v : ref_v - settled);

    $display("seq_bench: %s, OUT %.4f V at READY, %.4f V final, band %.2f mV",
             scenario, out_at_ready, settled, 1.0e3 * band);
    if (out_at_ready > settled + band || out_at_ready < settled - band) begin
      fail($sformatf("%s: OUT %.4f V at READY, %.4f V final, outside %.2f mV",
                     scenario, out_at_ready, settled, 1.0e3 * band));
    end
  endtask

  task automatic expect_off(input string scenario);
    if (!is_off()) begin
      fail($sformatf("%s: %s, OFF expected", scenario, outputs()));
    end
  endtask

  // Check that OFF is reached within OFF_LATENCY cycles
  // The first look is one cycle on, so that a state that has not yet left OFF
  // does not pass before the synchroniser has acted.
  task automatic expect_off_soon(input string scenario);
    int cycle;
    bit reached;
    reached = 1'b0;
    for (cycle = 0; cycle < OFF_LATENCY && !reached; cycle++) begin
      @(negedge clk);
      reached = is_off();
    end
    if (!reached) begin
      fail($sformatf("%s: %s after %0d cycles, OFF expected", scenario, outputs(), OFF_LATENCY));
    end
  endtask

  // Hold PD high until the sequencer is OFF
  task automatic power_down();
    pd = 1'b1;
    repeat (OFF_LATENCY + 2) @(negedge clk);
    expect_off("power-down");
  endtask

  task automatic set_input(input real differential);
    inp = COMMON_V + 0.5 * differential;
    inn = COMMON_V - 0.5 * differential;
  endtask

  // Run into a state and check that it was reached
  // Cycles count from the PD release. OFF lasts through the synchroniser, WAKE
  // and SETTLE are entered at their counts, and ON 10 cycles after READY.
  task automatic enter_state(input string state);
    int cycles;
    bit reached;

    case (state)
      "OFF":    cycles = 1;
      "WAKE":   cycles = 3 + WAKE_CYCLES / 2;
      "SETTLE": cycles = 3 + WAKE_CYCLES + SETTLE_CYCLES / 2;
      default:  cycles = 3 + WAKE_CYCLES + SETTLE_CYCLES + 10;
    endcase
    pd = 1'b0;
    repeat (cycles) @(negedge clk);

    case (state)
      "OFF":    reached = is_off();
      "WAKE":   reached = bias_en && clamp && !ready;
      "SETTLE": reached = bias_en && !clamp && !ready;
      default:  reached = bias_en && !clamp && ready;
    endcase
    if (!reached) begin
      fail($sformatf("%s not reached, %s", state, outputs()));
    end
  endtask

  // Pulse PD for one cycle in a state
  task automatic pd_pulse(input string state, input real differential);
    string scenario;
    scenario = $sformatf("PD pulse in %s", state);
    $display("seq_bench: %s", scenario);
    power_down();
    set_input(differential);
    enter_state(state);
    pd = 1'b1;
    @(negedge clk);
    pd = 1'b0;
    expect_off_soon(scenario);
    expect_ready({scenario, ", wake after the pulse"});
  endtask

  // Drop VDDA_OK for a few cycles in a state
  // OFF must hold once the synchroniser has passed the drop. Just after a PD
  // release the sequencer can still wake for one cycle before that.
  task automatic vdda_drop(input string state, input real differential);
    string scenario;
    scenario = $sformatf("VDDA_OK low in %s", state);
    $display("seq_bench: %s", scenario);
    power_down();
    set_input(differential);
    enter_state(state);
    vdda_ok = 1'b0;
    expect_off_soon(scenario);
    repeat (OFF_LATENCY) @(negedge clk);
    repeat (5) begin
      @(negedge clk);
      expect_off(scenario);
    end
    vdda_ok = 1'b1;
    expect_ready({scenario, ", wake after VDDA_OK"});
  endtask

  // Release reset with PD high and check that nothing wakes
  task automatic reset_asleep(input string scenario);
    $display("seq_bench: %s", scenario);
    pd = 1'b1;
    rst_n = 1'b0;
    #1;
    expect_off({scenario, ", in reset"});
    repeat (3) @(negedge clk);
    rst_n = 1'b1;
    repeat (3 * OFF_LATENCY) begin
      @(negedge clk);
      expect_off({scenario, ", after release"});
    end
  endtask

  // Stop a run that hangs
  localparam int LIMIT_CYCLES = 40 * (READY_LIMIT + HOLD_CYCLES);

  initial begin
    repeat (LIMIT_CYCLES) @(posedge clk);
    $display("seq_bench: no end after %0d cycles", LIMIT_CYCLES);
    $fatal(1, "seq_bench: time limit");
  end

  initial begin
    static string states[4] = '{"OFF", "WAKE", "SETTLE", "ON"};

    // Reset from power-up and from ON
    #(CLOCK_NS / 4);
    reset_asleep("reset released with PD high");

    $display("seq_bench: wake-up at +50 mV");
    set_input(0.05);
    pd = 1'b0;
    expect_ready("wake-up at +50 mV");

    reset_asleep("reset in ON, released with PD high");

    // Wake with VDDA_OK low
    $display("seq_bench: VDDA_OK low with PD low");
    vdda_ok = 1'b0;
    set_input(-0.05);
    pd = 1'b0;
    repeat (READY_LIMIT + OFF_LATENCY) begin
      @(negedge clk);
      expect_off("VDDA_OK low with PD low");
    end
    vdda_ok = 1'b1;
    expect_ready("VDDA_OK raised with PD low");

    // Interrupt every state
    foreach (states[i]) begin
      pd_pulse(states[i], (i % 2 == 0) ? 0.05 : -0.05);
    end
    foreach (states[i]) begin
      vdda_drop(states[i], (i % 2 == 0) ? -0.05 : 0.05);
    end

    $display("failures = %0d", failures);
    $finish;
  end

endmodule
