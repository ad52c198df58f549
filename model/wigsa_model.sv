// WIGSA real-number model

// Defaults are the model bench's figures at tt at each code, with the first stage
// extracted, from the CI run of commit 75a7cb5. The shared ones (difference stage,
// offsets and noise) are those of code 00. The wake times come from the model bench
// at tt, extracted first stage, on the working tree of 2026-12-26.
module wigsa_model #(
  parameter real STAGE1_GAIN_CODE0    = 9.9984,
  parameter real STAGE1_GAIN_CODE1    = 24.983,
  parameter real STAGE1_GAIN_CODE2    = 49.922,
  parameter real POLE_HZ_CODE0        = 805.89e3,
  parameter real POLE_HZ_CODE1        = 370.68e3,
  parameter real POLE_HZ_CODE2        = 197.73e3,
  parameter real SECOND_POLE_HZ_CODE0 = 3762.1e3,
  parameter real SECOND_POLE_HZ_CODE1 = 3793.9e3,
  parameter real SECOND_POLE_HZ_CODE2 = 3633.3e3,
  parameter real DELAY_S_CODE0        = 37.45e-9,
  parameter real DELAY_S_CODE1        = 37.87e-9,
  parameter real DELAY_S_CODE2        = 36.05e-9,
  parameter real DIFF_GAIN            = 2.0000,
  parameter real OFFSET_V             = 0.09e-6,
  parameter real DIFF_OFFSET_V        = -588.0e-6,
  parameter real NOISE_V_RTHZ         = 20.30e-9,
  parameter real WAKE_S_CODE0         = 0.2114e-6,
  parameter real WAKE_S_CODE1         = 0.4583e-6,
  parameter real WAKE_S_CODE2         = 1.941e-6,
  parameter real STEP_S               = 10.0e-9,
  parameter int  SEED                 = 1
) (
  input  logic       CLK,
  input  real        INP,
  input  real        INN,
  input  real        REF,
  input  logic       BIAS_EN,
  input  logic       CLAMP,
  input  logic [1:0] GAIN_SEL,
  input  logic       CHOP,
  output real        OUT
);

  localparam real PI = 3.14159265358979;
  localparam int  DELAY_DEPTH = 64;

  // Share of the gap that a pole closes in one step
  function automatic real pole_share(input real pole_hz);
    return 1.0 - $exp(-2.0 * PI * pole_hz * STEP_S);
  endfunction

  // Share of the wake error that is left after one step
  function automatic real wake_share(input real wake_s);
    return $exp(-$ln(200.0) * STEP_S / wake_s);
  endfunction

  // Per-step coefficients
  // The noise is white up to half the step rate, so its sigma per step is the
  // density times sqrt(1 / (2 STEP_S)). The wake error shrinks to 0.5% (1/200)
  // of its start in the code's WAKE_S.
  real first_share [3];
  real second_share [3];
  real stage1_gain [3];
  int  delay_steps [3];
  real delay_share [3];
  real wake_decay [3];
  real noise_sigma;

  // Split an excess delay into whole steps and a share of the next
  function automatic int whole_steps(input real delay_s);
    return $rtoi(delay_s / STEP_S);
  endfunction

  initial begin
    stage1_gain[0]  = STAGE1_GAIN_CODE0;
    stage1_gain[1]  = STAGE1_GAIN_CODE1;
    stage1_gain[2]  = STAGE1_GAIN_CODE2;
    first_share[0]  = pole_share(POLE_HZ_CODE0);
    first_share[1]  = pole_share(POLE_HZ_CODE1);
    first_share[2]  = pole_share(POLE_HZ_CODE2);
    second_share[0] = pole_share(SECOND_POLE_HZ_CODE0);
    second_share[1] = pole_share(SECOND_POLE_HZ_CODE1);
    second_share[2] = pole_share(SECOND_POLE_HZ_CODE2);
    delay_steps[0]  = whole_steps(DELAY_S_CODE0);
    delay_steps[1]  = whole_steps(DELAY_S_CODE1);
    delay_steps[2]  = whole_steps(DELAY_S_CODE2);
    delay_share[0]  = DELAY_S_CODE0 / STEP_S - delay_steps[0];
    delay_share[1]  = DELAY_S_CODE1 / STEP_S - delay_steps[1];
    delay_share[2]  = DELAY_S_CODE2 / STEP_S - delay_steps[2];
    for (int i = 0; i < 3; i++) begin
      if (delay_steps[i] < 0 || delay_steps[i] > DELAY_DEPTH - 2) begin
        $fatal(1, "wigsa_model: excess delay of code %0d outside 0 to %0d steps", i, DELAY_DEPTH - 2);
      end
    end
    wake_decay[0]   = wake_share(WAKE_S_CODE0);
    wake_decay[1]   = wake_share(WAKE_S_CODE1);
    wake_decay[2]   = wake_share(WAKE_S_CODE2);
    noise_sigma     = NOISE_V_RTHZ * $sqrt(0.5 / STEP_S);
  end

  // Decode the gain code
  // Code 11 selects the taps of code 00, as the macro's decoder does.
  logic [1:0] code;

  assign code = (GAIN_SEL == 2'b11) ? 2'b00 : GAIN_SEL;

  // Noise generator
  // xorshift64 gives the uniform draws, Box-Muller turns two of them into one
  // unit normal. A zero state would stick, so the seed is mixed into a constant.
  // The draws lie in (0, 1], so the logarithm never sees zero.
  logic [63:0] random_state;

  initial random_state = 64'h9e37_79b9_7f4a_7c15 ^ 64'(unsigned'(SEED));

  function automatic logic [63:0] xorshift(input logic [63:0] value);
    logic [63:0] next = value;
    next = next ^ (next << 13);
    next = next ^ (next >> 7);
    next = next ^ (next << 17);
    return next;
  endfunction

  function automatic real uniform(input logic [52:0] value);
    return (real'(value) + 1.0) / 9007199254740992.0;
  endfunction

  logic [63:0] draw_first;
  logic [63:0] draw_second;
  real         unit_normal;

  assign draw_first  = xorshift(random_state);
  assign draw_second = xorshift(draw_first);
  assign unit_normal = $sqrt(-2.0 * $ln(uniform(draw_first[63:11]))) * $cos(2.0 * PI * uniform(draw_second[63:11]));

  // Apply the chopper's sign
  // The crossed phase swaps INP and INN ahead of the buffers, so only the input
  // changes sign and every offset stays.
  real sensed;

  assign sensed = CHOP ? INN - INP : INP - INN;

  // Settled output with the offsets of both stages
  // OFFSET_V is referred to the first stage's input and DIFF_OFFSET_V to the
  // difference stage's, so the offset at the input falls as the gain rises.
  real target;

  assign target = REF + DIFF_GAIN * (stage1_gain[code] * (sensed + OFFSET_V + noise_sigma * unit_normal)
                                     + DIFF_OFFSET_V);

  // Excess delay
  // past holds the earlier targets, newest first. The delayed target is
  // interpolated between the two samples on either side of the delay.
  real past [DELAY_DEPTH];
  real delayed;

  function automatic real sample(input int age);
    return (age == 0) ? target : past[age - 1];
  endfunction

  assign delayed = (1.0 - delay_share[code]) * sample(delay_steps[code])
                 + delay_share[code] * sample(delay_steps[code] + 1);

  // Amplifier with its two poles
  // amplified is the settled path, running from BIAS_EN even while OUT is clamped.
  // The second pole takes the first one's new value, so the pair adds no step of
  // delay beyond the first.
  real first_next;
  real first_pole;
  real amplified;
  real wake_error;

  assign first_next = first_pole + first_share[code] * (delayed - first_pole);

  always @(posedge CLK) begin
    random_state <= draw_second;
    if (!BIAS_EN) begin
      for (int i = 0; i < DELAY_DEPTH; i++) begin
        past[i] <= REF;
      end
      first_pole <= REF;
      amplified  <= REF;
    end else begin
      past[0] <= target;
      for (int i = 1; i < DELAY_DEPTH; i++) begin
        past[i] <= past[i - 1];
      end
      first_pole <= first_next;
      amplified  <= amplified + second_share[code] * (first_next - amplified);
    end
  end

  // Wake-up from the clamp
  // The gap between REF and the settled path is caught at each clamped edge and
  // decays once CLAMP falls, so OUT starts at REF without a step.
  always @(posedge CLK) begin
    if (!BIAS_EN || CLAMP) begin
      wake_error <= REF - amplified;
    end else begin
      wake_error <= wake_error * wake_decay[code];
    end
  end

  assign OUT = (!BIAS_EN || CLAMP) ? REF : amplified + wake_error;

endmodule
