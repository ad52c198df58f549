// Sequencer testbench with the amplifier model

`timescale 1ns/1ps

module seq_bench #(
  parameter int WAKE_CYCLES = 30,
  parameter int SETTLE_CYCLES = 60
);

  localparam int CLOCK_NS = 100;
  localparam int MODEL_STEP_NS = 10;
  localparam int OFF_LATENCY = 4;
  localparam int READY_LIMIT = WAKE_CYCLES + SETTLE_CYCLES + 10;
  localparam int HOLD_CYCLES = 100;
  localparam int CODE_LATENCY = 3;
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
  logic [1:0] gain = 2'b00;
  logic [1:0] gain_sel;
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
    .gain(gain),
    .bias_en(bias_en),
    .clamp(clamp),
    .ready(ready),
    .gain_sel(gain_sel)
  );

  // Run the model without noise, so that the 0.5% band at READY holds the settling
  // alone at every code.
  wigsa_model #(
    .NOISE_V_RTHZ(0.0),
    .STEP_S(MODEL_STEP_NS * 1.0e-9),
    .SEED(11)
  ) amplifier (
    .CLK(model_clk),
    .INP(inp),
    .INN(inn),
    .REF(ref_v),
    .BIAS_EN(bias_en),
    .CLAMP(clamp),
    .GAIN_SEL(gain_sel),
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
    return $sformatf("BIAS_EN %0b CLAMP %0b READY %0b GAIN_SEL %02b", bias_en, clamp, ready, gain_sel);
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

  // Watch GAIN_SEL against READY
  // GAIN_SEL may move only with READY low, and READY may rise only SETTLE_CYCLES
  // after both the clamp release and the last move of GAIN_SEL. Every look is at a
  // falling clock edge, so the counts are whole cycles.
  int cycle_count = 0;
  int code_moved = 0;
  int clamp_fell = 0;
  logic [1:0] code_before = 2'b00;
  logic ready_before = 1'b0;
  logic open_before = 1'b0;

  always @(negedge clk) begin
    cycle_count++;
    if (!rst_n) begin
      if (gain_sel !== 2'b00) begin
        fail($sformatf("GAIN_SEL %02b in reset", gain_sel));
      end
    end else begin
      if (gain_sel != code_before) begin
        code_moved = cycle_count;
        if (ready) begin
          fail($sformatf("GAIN_SEL moved from %02b to %02b with READY high", code_before, gain_sel));
        end
      end
      if (!open_before && !clamp) begin
        clamp_fell = cycle_count;
      end
      if (ready && !ready_before) begin
        if (cycle_count - clamp_fell < SETTLE_CYCLES || cycle_count - code_moved < SETTLE_CYCLES) begin
          fail($sformatf("READY rose %0d cycles after the clamp release and %0d after GAIN_SEL moved, %0d needed",
                         cycle_count - clamp_fell, cycle_count - code_moved, SETTLE_CYCLES));
        end
      end
    end
    code_before = gain_sel;
    ready_before = ready;
    open_before = !clamp;
  end

  // Catch OUT at the READY edge
  real out_at_ready;
  int ready_edges = 0;

  realtime ready_time = 0;

  always @(posedge ready) begin
    out_at_ready = out;
    ready_time = $realtime;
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

  // Choose 90% of a code's full scale, 50, 20 or 10 mV
  function automatic real full_scale(input logic [1:0] code);
    case (code)
      2'b01:   return 0.9 * 0.020;
      2'b10:   return 0.9 * 0.010;
      default: return 0.9 * 0.050;
    endcase
  endfunction

  // Check that GAIN_SEL has taken the code within CODE_LATENCY cycles
  task automatic expect_code(input string scenario, input logic [1:0] code);
    repeat (CODE_LATENCY) @(negedge clk);
    if (gain_sel !== code) begin
      fail($sformatf("%s: GAIN_SEL %02b, %02b expected", scenario, gain_sel, code));
    end
  endtask

  // Check that READY came as late after the PD release as in the first wake-up
  realtime release_time = 0;
  realtime nominal_delay = 0;

  task automatic expect_no_restart(input string scenario);
    if (ready_time - release_time != nominal_delay) begin
      fail($sformatf("%s: READY %.0f ns after the PD release, %.0f ns without a code change",
                     scenario, ready_time - release_time, nominal_delay));
    end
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
    release_time = $realtime;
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

  // Change the code in a state
  // In OFF and WAKE the new code is taken with no restart. In SETTLE and ON the
  // settling starts again, and READY must fall at once.
  task automatic code_change(input string state, input logic [1:0] from, input logic [1:0] to);
    string scenario;
    scenario = $sformatf("code %02b to %02b in %s", from, to, state);
    $display("seq_bench: %s", scenario);
    power_down();
    gain = from;
    expect_code({scenario, ", first code"}, from);
    set_input(full_scale(to));
    enter_state(state);
    gain = to;
    if (state == "ON") begin
      repeat (CODE_LATENCY) @(negedge clk);
      if (ready) begin
        fail($sformatf("%s: READY high %0d cycles after the change", scenario, CODE_LATENCY));
      end
    end
    expect_code(scenario, to);
    expect_ready(scenario);
    if (state == "OFF" || state == "WAKE") begin
      expect_no_restart(scenario);
    end
  endtask

  // Change the two bits on different cycles in ON
  // With a gap shorter than the synchroniser, GAIN_SEL can still pass through the
  // code between, and READY must wait for the last move.
  task automatic split_change(input logic [1:0] from, input logic [1:0] to, input int gap);
    string scenario;
    scenario = $sformatf("code %02b to %02b in ON, bit 1 then bit 0 %0d cycles later", from, to, gap);
    $display("seq_bench: %s", scenario);
    power_down();
    gain = from;
    set_input(full_scale(to));
    enter_state("ON");
    gain[1] = to[1];
    repeat (gap) @(negedge clk);
    gain[0] = to[0];
    expect_code(scenario, to);
    expect_ready(scenario);
  endtask

  // Drop VDDA_OK while the code changes in ON
  task automatic vdda_drop_on_change(input int lag);
    string scenario;
    scenario = $sformatf("VDDA_OK low %0d cycles after a code change in ON", lag);
    $display("seq_bench: %s", scenario);
    power_down();
    gain = 2'b00;
    set_input(full_scale(2'b10));
    enter_state("ON");
    gain = 2'b10;
    repeat (lag) @(negedge clk);
    vdda_ok = 1'b0;
    expect_off_soon(scenario);
    expect_code(scenario, 2'b10);
    repeat (5) begin
      @(negedge clk);
      expect_off(scenario);
    end
    vdda_ok = 1'b1;
    expect_ready({scenario, ", wake after VDDA_OK"});
  endtask

  // Reset with a code held
  // GAIN_SEL must read 00 in reset and take the held code once reset is released.
  task automatic reset_with_code(input logic [1:0] code, input logic power_down_request);
    string scenario;
    scenario = $sformatf("reset with code %02b held and PD %0b", code, power_down_request);
    $display("seq_bench: %s", scenario);
    gain = code;
    pd = power_down_request;
    set_input(full_scale(code));
    #(CLOCK_NS / 4);
    rst_n = 1'b0;
    #1;
    expect_off({scenario, ", in reset"});
    if (gain_sel !== 2'b00) begin
      fail($sformatf("%s: GAIN_SEL %02b in reset", scenario, gain_sel));
    end
    repeat (3) @(negedge clk);
    rst_n = 1'b1;
    release_time = $realtime;
    if (power_down_request) begin
      repeat (3 * OFF_LATENCY) begin
        @(negedge clk);
        expect_off({scenario, ", after release"});
      end
      expect_code(scenario, code);
    end else begin
      expect_code(scenario, code);
      expect_ready(scenario);
    end
  endtask

  // Stop a run that hangs
  localparam int LIMIT_CYCLES = 80 * (READY_LIMIT + HOLD_CYCLES);

  initial begin
    static string states[4] = '{"OFF", "WAKE", "SETTLE", "ON"};
    static logic [1:0] froms[4] = '{2'b00, 2'b10, 2'b01, 2'b00};
    static logic [1:0] tos[4] = '{2'b10, 2'b01, 2'b10, 2'b10};

    // Reset from power-up and from ON
    #(CLOCK_NS / 4);
    reset_asleep("reset released with PD high");

    $display("seq_bench: wake-up at +50 mV");
    set_input(0.05);
    pd = 1'b0;
    release_time = $realtime;
    expect_ready("wake-up at +50 mV");
    nominal_delay = ready_time - release_time;
    $display("seq_bench: READY %.0f ns after the PD release", nominal_delay);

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

    // Change the code in every state, and back from the highest gain in ON
    foreach (states[i]) begin
      code_change(states[i], froms[i], tos[i]);
    end
    code_change("ON", 2'b10, 2'b00);
    code_change("ON", 2'b00, 2'b11);
    code_change("SETTLE", 2'b11, 2'b01);

    // Change the bits apart, within and beyond the synchroniser
    split_change(2'b01, 2'b10, 1);
    split_change(2'b01, 2'b10, 5);
    split_change(2'b10, 2'b01, 40);

    // Drop VDDA_OK with the change and just after it
    vdda_drop_on_change(0);
    vdda_drop_on_change(1);

    // Reset with a code held, asleep and awake
    reset_with_code(2'b10, 1'b1);
    power_down();
    reset_with_code(2'b01, 1'b0);
    reset_with_code(2'b10, 1'b0);
    expect_no_restart("reset with code 10 held and PD 0");

    $display("failures = %0d", failures);
    $finish;
  end

endmodule
