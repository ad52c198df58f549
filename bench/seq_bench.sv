// Sequencer testbench with the amplifier model

`timescale 1ns/1ps

// tcl/seq_bench.tcl sets every count from the sequencer's own defaults.
module seq_bench #(
  parameter int WAKE_CYCLES = 30,
  parameter int SETTLE_CYCLES = 60,
  parameter int CHOP_SETTLE_CYCLES_CODE0 = 20,
  parameter int CHOP_SETTLE_CYCLES_CODE1 = 40,
  parameter int CHOP_SETTLE_CYCLES_CODE2 = 75,
  parameter int CHOP_READY_CYCLES = 10
);

  localparam int CLOCK_NS = 100;
  localparam int MODEL_STEP_NS = 10;
  localparam int OFF_LATENCY = 4;
  localparam int READY_LIMIT = WAKE_CYCLES + SETTLE_CYCLES + 10;
  localparam int HOLD_CYCLES = 100;
  localparam int CODE_LATENCY = 3;
  localparam int RESTART_LATENCY = 3;
  localparam int NEVER = 1 << 24;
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
  logic chop_en = 1'b0;
  logic phase;
  real inp = COMMON_V;
  real inn = COMMON_V;
  real ref_v = REF_V;
  real out;

  int failures = 0;

  wigsa_seq #(
    .WAKE_CYCLES(WAKE_CYCLES),
    .SETTLE_CYCLES(SETTLE_CYCLES),
    .CHOP_SETTLE_CYCLES_CODE0(CHOP_SETTLE_CYCLES_CODE0),
    .CHOP_SETTLE_CYCLES_CODE1(CHOP_SETTLE_CYCLES_CODE1),
    .CHOP_SETTLE_CYCLES_CODE2(CHOP_SETTLE_CYCLES_CODE2),
    .CHOP_READY_CYCLES(CHOP_READY_CYCLES)
  ) sequencer (
    .clk(clk),
    .rst_n(rst_n),
    .pd(pd),
    .vdda_ok(vdda_ok),
    .gain(gain),
    .chop_en(chop_en),
    .bias_en(bias_en),
    .clamp(clamp),
    .ready(ready),
    .gain_sel(gain_sel),
    .phase(phase)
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
    .CHOP(phase),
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
    return $sformatf("BIAS_EN %0b CLAMP %0b READY %0b GAIN_SEL %02b PHASE %0b", bias_en, clamp, ready, gain_sel,
                     phase);
  endfunction

  function automatic bit is_off();
    return !bias_en && clamp && !ready && !phase;
  endfunction

  // Choose the READY-low count S and the phase length H of a code
  // Code 11 selects the taps of code 00 and takes its counts.
  function automatic int chop_settle(input logic [1:0] code);
    case (code)
      2'b01:   return CHOP_SETTLE_CYCLES_CODE1;
      2'b10:   return CHOP_SETTLE_CYCLES_CODE2;
      default: return CHOP_SETTLE_CYCLES_CODE0;
    endcase
  endfunction

  function automatic int chop_phase(input logic [1:0] code);
    return chop_settle(code) + CHOP_READY_CYCLES;
  endfunction

  function automatic string phase_name(input logic crossed);
    string name;
    name = crossed ? "crossed" : "direct";
    return name;
  endfunction

  function automatic string edge_name(input logic rising);
    string name;
    name = rising ? "rises" : "falls";
    return name;
  endfunction

  function automatic real nominal_gain(input logic [1:0] code);
    case (code)
      2'b01:   return 50.0;
      2'b10:   return 100.0;
      default: return 20.0;
    endcase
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

  // Watch PHASE
  // PHASE stays direct while the clamp is closed and on the edge that moves
  // GAIN_SEL, and READY stays low for the first S cycles after every PHASE edge.
  // An edge within RESTART_LATENCY cycles of a change of GAIN or CHOP_EN is a
  // restart, which holds READY low for the SETTLE count instead, because that
  // count and not S covers the swing when chopping stops.
  int phase_age = NEVER;
  int phase_settle = 0;
  int input_age = NEVER;
  logic phase_before = 1'b0;
  logic [1:0] phase_code_before = 2'b00;
  logic [2:0] inputs_before = 3'b000;

  always @(negedge clk) begin
    if ({gain, chop_en} !== inputs_before) begin
      input_age = 0;
    end else if (input_age < NEVER) begin
      input_age++;
    end
    inputs_before = {gain, chop_en};

    if (!rst_n) begin
      if (phase !== 1'b0) begin
        fail($sformatf("PHASE %b in reset", phase));
      end
      phase_age = NEVER;
    end else begin
      if (phase !== phase_before) begin
        phase_age = 0;
        phase_settle = (input_age <= RESTART_LATENCY) ? SETTLE_CYCLES : chop_settle(gain_sel);
      end else if (phase_age < NEVER) begin
        phase_age++;
      end
      if (phase && (clamp || !bias_en)) begin
        fail($sformatf("PHASE crossed with %s", outputs()));
      end
      if (phase && gain_sel != phase_code_before) begin
        fail($sformatf("PHASE crossed on the edge that moved GAIN_SEL from %02b to %02b", phase_code_before, gain_sel));
      end
      if (ready && phase_age < phase_settle) begin
        fail($sformatf("READY high %0d cycles after a PHASE edge, %0d needed", phase_age, phase_settle));
      end
    end
    phase_before = phase;
    phase_code_before = gain_sel;
  end

  // Catch OUT at the READY edge and the clamp release
  real out_at_ready;
  int ready_edges = 0;

  realtime ready_time = 0;
  realtime clamp_time = 0;

  always @(posedge ready) begin
    out_at_ready = out;
    ready_time = $realtime;
    ready_edges++;
  end

  always @(negedge clamp) begin
    clamp_time = $realtime;
  end

  // Check that OUT had settled at READY
  // The final value is the mean of the last AVERAGE_CYCLES samples of a hold
  // of HOLD_CYCLES, so that the model's noise does not move it.
  // PHASE must stay direct through the hold, since these cases do not chop.
  task automatic expect_settled(input string scenario, input real at_ready);
    int cycle;
    real total;
    real settled;
    real band;

    total = 0.0;
    for (cycle = 0; cycle < HOLD_CYCLES; cycle++) begin
      @(negedge clk);
      if (!ready) begin
        fail($sformatf("%s: READY fell while PD was low", scenario));
        return;
      end
      if (phase) begin
        fail($sformatf("%s: PHASE crossed without chopping", scenario));
        return;
      end
      if (cycle >= HOLD_CYCLES - AVERAGE_CYCLES) begin
        total += out;
      end
    end
    settled = total / AVERAGE_CYCLES;
    band = SETTLE_SHARE * ((settled > ref_v) ? settled - ref_v : ref_v - settled);

    $display("seq_bench: %s, OUT %.4f V at READY, %.4f V final, band %.2f mV",
             scenario, at_ready, settled, 1.0e3 * band);
    if (at_ready > settled + band || at_ready < settled - band) begin
      fail($sformatf("%s: OUT %.4f V at READY, %.4f V final, outside %.2f mV",
                     scenario, at_ready, settled, 1.0e3 * band));
    end
  endtask

  task automatic expect_ready(input string scenario);
    int edges_before;
    int cycle;

    edges_before = ready_edges;
    for (cycle = 0; cycle < READY_LIMIT && ready_edges == edges_before; cycle++) begin
      @(negedge clk);
    end
    if (ready_edges == edges_before) begin
      fail($sformatf("%s: READY not raised within %0d cycles", scenario, READY_LIMIT));
      return;
    end
    expect_settled(scenario, out_at_ready);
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
      default:  reached = bias_en && !clamp && (ready || chop_en);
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

  // Wait for the clamp to open after a PD release
  task automatic wait_clamp_release(input string scenario, output bit released);
    int cycle;
    released = 1'b0;
    for (cycle = 0; cycle < READY_LIMIT && !released; cycle++) begin
      @(negedge clk);
      released = !clamp;
    end
    if (!released) begin
      fail($sformatf("%s: clamp still closed after %0d cycles", scenario, READY_LIMIT));
    end
  endtask

  // Check that the clamp opened as late after the PD release as in the first wake-up
  task automatic expect_clamp_on_time(input string scenario);
    realtime expected;
    expected = nominal_delay - SETTLE_CYCLES * CLOCK_NS;
    if (clamp_time - release_time != expected) begin
      fail($sformatf("%s: clamp opened %.0f ns after the PD release, %.0f ns expected",
                     scenario, clamp_time - release_time, expected));
    end
  endtask

  // Follow the chopped ON
  // Sample 0 is now, and the direct phase starts at sample on_start. Every sample
  // up to on_samples into ON is held to the pattern: PHASE turns every H cycles, and
  // READY is low for the first S cycles of each phase. OUT must have settled at each
  // READY edge, and two whole phases must read the gain times the input.
  task automatic follow_chopping(input string scenario, input logic [1:0] code, input int on_start,
                                 input int on_samples);
    int settle;
    int length;
    int sample;
    int age;
    logic expected_phase;
    logic expected_ready;
    real at_ready;
    real ends [2];
    bit ended [2];
    real band;
    real reading;
    real expected;

    settle = chop_settle(code);
    length = chop_phase(code);
    at_ready = 0.0;
    ended = '{1'b0, 1'b0};
    for (sample = 1; sample <= on_start + on_samples; sample++) begin
      @(negedge clk);
      expected_phase = 1'b0;
      expected_ready = 1'b0;
      age = sample - on_start;
      if (age >= 0) begin
        expected_phase = ((age / length) % 2) == 1;
        expected_ready = (age % length) >= settle;
      end
      if (ready !== expected_ready || phase !== expected_phase || gain_sel !== code || !bias_en || clamp) begin
        fail($sformatf("%s: %s %0d cycles into ON, READY %0b PHASE %0b GAIN_SEL %02b expected",
                       scenario, outputs(), age, expected_ready, expected_phase, code));
        return;
      end
      if (age >= 0 && age % length == settle) begin
        at_ready = out;
      end
      if (age >= 0 && age % length == length - 1) begin
        band = SETTLE_SHARE * ((out > ref_v) ? out - ref_v : ref_v - out);
        if (at_ready > out + band || at_ready < out - band) begin
          fail($sformatf("%s: OUT %.4f V at READY of phase %0d, %.4f V at its end, outside %.2f mV",
                         scenario, at_ready, age / length, out, 1.0e3 * band));
        end
        ends[expected_phase] = out;
        ended[expected_phase] = 1'b1;
      end
    end

    // Check the chopper's sign from the last direct and crossed phase
    if (ended[0] && ended[1]) begin
      reading = 0.5 * (ends[0] - ends[1]);
      expected = nominal_gain(code) * (inp - inn);
      $display("seq_bench: %s, reading %.4f V, %.4f V expected", scenario, reading, expected);
      if (reading > expected + 0.01 * ((expected > 0.0) ? expected : -expected)
          || reading < expected - 0.01 * ((expected > 0.0) ? expected : -expected)) begin
        fail($sformatf("%s: reading %.4f V, %.4f V expected", scenario, reading, expected));
      end
    end
  endtask

  // Follow the SETTLE count to a direct ON
  // READY must rise exactly at sample ready_at with PHASE direct all along.
  task automatic follow_direct(input string scenario, input int ready_at);
    int sample;
    for (sample = 1; sample <= ready_at; sample++) begin
      @(negedge clk);
      if (ready !== (sample == ready_at) || phase !== 1'b0 || !bias_en || clamp) begin
        fail($sformatf("%s: %s %0d cycles after the restart, READY expected after %0d",
                       scenario, outputs(), sample, ready_at));
        return;
      end
    end
    expect_settled(scenario, out);
  endtask

  // Wait for the restart of a change in SETTLE or ON
  // The change reaches the state on the third clock edge, which must turn PHASE
  // direct and drop READY.
  task automatic expect_restart(input string scenario);
    repeat (RESTART_LATENCY) @(negedge clk);
    if (ready || phase) begin
      fail($sformatf("%s: %s %0d cycles after the change, READY low and PHASE direct expected",
                     scenario, outputs(), RESTART_LATENCY));
    end
  endtask

  // Wake with chopping and follow it
  task automatic chop_wake(input logic [1:0] code, input real differential, input int phases,
                           input string scenario);
    bit released;
    power_down();
    gain = code;
    chop_en = 1'b1;
    expect_code({scenario, ", first code"}, code);
    set_input(differential);
    pd = 1'b0;
    release_time = $realtime;
    wait_clamp_release(scenario, released);
    if (released) begin
      expect_clamp_on_time(scenario);
      follow_chopping(scenario, code, SETTLE_CYCLES, phases * chop_phase(code));
    end
  endtask

  // Chop at one code for four phases
  task automatic chop_code(input logic [1:0] code, input real differential);
    string scenario;
    scenario = $sformatf("chopping at code %02b, %.0f mV", code, 1.0e3 * differential);
    $display("seq_bench: %s", scenario);
    chop_wake(code, differential, 4, scenario);
    power_down();
    chop_en = 1'b0;
  endtask

  // Change CHOP_EN in a state
  // In OFF and WAKE the change is taken with no restart. In SETTLE and ON the SETTLE
  // count starts again from the restart edge.
  task automatic chop_change(input string state, input logic start, input logic [1:0] code);
    string scenario;
    bit released;
    scenario = $sformatf("CHOP_EN %s in %s at code %02b", edge_name(start), state, code);
    $display("seq_bench: %s", scenario);
    power_down();
    gain = code;
    chop_en = !start;
    expect_code({scenario, ", first code"}, code);
    set_input(-full_scale(code));
    enter_state(state);
    chop_en = start;
    if (state == "OFF" || state == "WAKE") begin
      wait_clamp_release(scenario, released);
      if (released) begin
        expect_clamp_on_time(scenario);
        if (start) begin
          follow_chopping(scenario, code, SETTLE_CYCLES, 2 * chop_phase(code));
        end else begin
          follow_direct(scenario, SETTLE_CYCLES);
          expect_no_restart(scenario);
        end
      end
    end else begin
      expect_restart(scenario);
      if (start) begin
        follow_chopping(scenario, code, SETTLE_CYCLES, 2 * chop_phase(code));
      end else begin
        follow_direct(scenario, SETTLE_CYCLES);
      end
    end
    power_down();
    chop_en = 1'b0;
  endtask

  // Stop chopping part way into a phase
  // The crossed case stops two cycles after READY rose in the first crossed phase,
  // and the direct case halfway through the READY-low part of the second direct
  // phase.
  task automatic chop_stop(input logic [1:0] code, input logic crossed);
    string scenario;
    int into;
    scenario = $sformatf("CHOP_EN falls in a %s phase at code %02b", phase_name(crossed), code);
    $display("seq_bench: %s", scenario);
    into = crossed ? chop_phase(code) + chop_settle(code) + 2 : 2 * chop_phase(code) + chop_settle(code) / 2;
    chop_wake(code, full_scale(code), 0, scenario);
    follow_chopping(scenario, code, 0, into);
    if (phase !== crossed) begin
      fail($sformatf("%s: PHASE %b before the change", scenario, phase));
    end
    chop_en = 1'b0;
    expect_restart(scenario);
    follow_direct(scenario, SETTLE_CYCLES);
    power_down();
  endtask

  // Assert PD in a crossed phase
  task automatic chop_power_down(input logic [1:0] code);
    string scenario;
    bit released;
    scenario = $sformatf("PD in a crossed phase at code %02b", code);
    $display("seq_bench: %s", scenario);
    chop_wake(code, full_scale(code), 0, scenario);
    follow_chopping(scenario, code, 0, chop_phase(code) + 5);
    pd = 1'b1;
    expect_off_soon(scenario);
    repeat (5) begin
      @(negedge clk);
      expect_off(scenario);
    end
    pd = 1'b0;
    release_time = $realtime;
    wait_clamp_release(scenario, released);
    if (released) begin
      expect_clamp_on_time(scenario);
      follow_chopping({scenario, ", wake after PD"}, code, SETTLE_CYCLES, 2 * chop_phase(code));
    end
    power_down();
    chop_en = 1'b0;
  endtask

  // Change the code while chopping
  // GAIN_SEL moves on the restart edge, with PHASE direct and READY low, and the
  // new code's phases follow the SETTLE count.
  task automatic chop_code_change(input logic [1:0] from, input logic [1:0] to, input logic crossed);
    string scenario;
    int into;
    scenario = $sformatf("code %02b to %02b in a %s phase", from, to, phase_name(crossed));
    $display("seq_bench: %s", scenario);
    into = crossed ? chop_phase(from) + 3 : chop_settle(from) / 2;
    chop_wake(from, full_scale(from), 0, scenario);
    follow_chopping(scenario, from, 0, into);
    gain = to;
    set_input(full_scale(to));
    expect_restart(scenario);
    if (gain_sel !== to) begin
      fail($sformatf("%s: GAIN_SEL %02b on the restart edge, %02b expected", scenario, gain_sel, to));
    end
    follow_chopping(scenario, to, SETTLE_CYCLES, 2 * chop_phase(to));
    power_down();
    chop_en = 1'b0;
  endtask

  // Reset in a crossed phase
  task automatic chop_reset(input logic [1:0] code);
    string scenario;
    scenario = $sformatf("reset in a crossed phase at code %02b", code);
    $display("seq_bench: %s", scenario);
    chop_wake(code, full_scale(code), 0, scenario);
    follow_chopping(scenario, code, 0, chop_phase(code) + 1);
    chop_en = 1'b0;
    #(CLOCK_NS / 4);
    reset_asleep({scenario, ", released with PD high"});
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

    // Chop in every code
    chop_code(2'b00, 0.045);
    chop_code(2'b01, -0.018);
    chop_code(2'b10, 0.009);
    chop_code(2'b11, -0.045);

    // Start and stop chopping in every state
    foreach (states[i]) begin
      chop_change(states[i], 1'b1, 2'b00);
      chop_change(states[i], 1'b0, 2'b01);
    end

    // Stop chopping part way into each phase
    chop_stop(2'b10, 1'b1);
    chop_stop(2'b00, 1'b1);
    chop_stop(2'b01, 1'b0);

    // Power down, change the code and reset while chopping
    chop_power_down(2'b10);
    chop_power_down(2'b00);
    chop_code_change(2'b10, 2'b00, 1'b1);
    chop_code_change(2'b01, 2'b10, 1'b0);
    chop_reset(2'b01);

    $display("failures = %0d", failures);
    $finish;
  end

endmodule
