// WIGSA wake-up sequencer

`timescale 1ns/1ps

// SETTLE_CYCLES is the slowest settling measured after a code change, 5.0 us to
// within 5 mV after 00 to 10 at ff_hot, plus 1 us. Each chopped settling count
// covers the slowest swap of its code to within 1 mV at every corner and crossing
// (2.26, 4.74 and 8.69 us, all slow and hot) by 0.5 us or more. Code 10 waits
// longer, because the chopped reading's common-mode change at slow and hot falls
// under the 100 dB of its row only from about 10 us.
module wigsa_seq #(
  parameter int WAKE_CYCLES = 30,
  parameter int SETTLE_CYCLES = 60,
  parameter int CHOP_SETTLE_CYCLES_CODE0 = 28,
  parameter int CHOP_SETTLE_CYCLES_CODE1 = 56,
  parameter int CHOP_SETTLE_CYCLES_CODE2 = 100,
  parameter int CHOP_READY_CYCLES = 10
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       pd,
  input  logic       vdda_ok,
  input  logic [1:0] gain,
  input  logic       chop_en,
  output logic       bias_en,
  output logic       clamp,
  output logic       ready,
  output logic [1:0] gain_sel,
  output logic       phase
);

  // Phase lengths
  localparam int PHASE_CYCLES_CODE0 = CHOP_SETTLE_CYCLES_CODE0 + CHOP_READY_CYCLES;
  localparam int PHASE_CYCLES_CODE1 = CHOP_SETTLE_CYCLES_CODE1 + CHOP_READY_CYCLES;
  localparam int PHASE_CYCLES_CODE2 = CHOP_SETTLE_CYCLES_CODE2 + CHOP_READY_CYCLES;

  localparam int LONGEST_PHASE = (PHASE_CYCLES_CODE0 > PHASE_CYCLES_CODE1)
                               ? ((PHASE_CYCLES_CODE0 > PHASE_CYCLES_CODE2) ? PHASE_CYCLES_CODE0 : PHASE_CYCLES_CODE2)
                               : ((PHASE_CYCLES_CODE1 > PHASE_CYCLES_CODE2) ? PHASE_CYCLES_CODE1 : PHASE_CYCLES_CODE2);
  localparam int LONGEST_WAKE = (WAKE_CYCLES > SETTLE_CYCLES) ? WAKE_CYCLES : SETTLE_CYCLES;
  localparam int LONGEST = (LONGEST_WAKE > LONGEST_PHASE) ? LONGEST_WAKE : LONGEST_PHASE;
  localparam int COUNT_WIDTH = $clog2(LONGEST + 1);

  // PHASE_SETTLE is the part of a chopped phase in ON that holds READY low. It
  // reads as ON from outside, apart from READY.
  typedef enum logic [2:0] {
    OFF          = 3'd0,
    WAKE         = 3'd1,
    SETTLE       = 3'd2,
    ON           = 3'd3,
    PHASE_SETTLE = 3'd4
  } state_t;

  state_t state, state_next;
  logic [COUNT_WIDTH-1:0] count, count_next;
  logic [COUNT_WIDTH-1:0] phase_settle_last, phase_last;
  logic pd_meta, pd_sync;
  logic [1:0] gain_meta, gain_sync;
  logic chop_meta, chop_sync;
  logic chopping;
  logic phase_next;
  logic restart;

  // Synchronise PD
  // Both flops reset to PD asserted so that a reset never wakes the macro. A missing
  // VDDA counts as PD, so the sequence starts only once VDDA is up and starts again
  // after VDDA has dropped.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      pd_meta <= 1'b1;
      pd_sync <= 1'b1;
    end else begin
      pd_meta <= pd || !vdda_ok;
      pd_sync <= pd_meta;
    end
  end

  // Synchronise the gain code
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      gain_meta <= 2'b00;
      gain_sync <= 2'b00;
    end else begin
      gain_meta <= gain;
      gain_sync <= gain_meta;
    end
  end

  // Synchronise CHOP_EN
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      chop_meta <= 1'b0;
      chop_sync <= 1'b0;
    end else begin
      chop_meta <= chop_en;
      chop_sync <= chop_meta;
    end
  end

  // Restart the settling on a new code or chopping mode
  // Each bit has its own synchroniser, so a change of both bits can pass through an
  // intermediate code for a cycle. Every step restarts the count, so READY waits for
  // the last one.
  assign restart = (gain_sync != gain_sel) || (chop_sync != chopping);

  // Pick the phase counts of the code in use
  // Code 11 selects the taps of code 00, so it takes code 00's counts.
  always_comb begin
    case (gain_sel)
      2'b01: begin
        phase_settle_last = COUNT_WIDTH'(CHOP_SETTLE_CYCLES_CODE1 - 1);
        phase_last        = COUNT_WIDTH'(PHASE_CYCLES_CODE1 - 1);
      end
      2'b10: begin
        phase_settle_last = COUNT_WIDTH'(CHOP_SETTLE_CYCLES_CODE2 - 1);
        phase_last        = COUNT_WIDTH'(PHASE_CYCLES_CODE2 - 1);
      end
      default: begin
        phase_settle_last = COUNT_WIDTH'(CHOP_SETTLE_CYCLES_CODE0 - 1);
        phase_last        = COUNT_WIDTH'(PHASE_CYCLES_CODE0 - 1);
      end
    endcase
  end

  // Choose next state
  // In a chopped ON the count runs through the whole phase, from the swap over
  // PHASE_SETTLE into ON, and the phase turns at its last cycle.
  always_comb begin
    state_next = state;
    count_next = count + 1'b1;
    phase_next = phase;

    if (pd_sync) begin
      state_next = OFF;
      count_next = '0;
    end else begin
      case (state)
        OFF: begin
          state_next = WAKE;
          count_next = '0;
        end

        WAKE: begin
          if (count == COUNT_WIDTH'(WAKE_CYCLES - 1)) begin
            state_next = SETTLE;
            count_next = '0;
          end
        end

        SETTLE: begin
          if (restart) begin
            count_next = '0;
          end else if (count == COUNT_WIDTH'(SETTLE_CYCLES - 1)) begin
            state_next = ON;
            count_next = '0;
            if (chopping) begin
              state_next = PHASE_SETTLE;
            end
          end
        end

        PHASE_SETTLE: begin
          if (restart) begin
            state_next = SETTLE;
            count_next = '0;
          end else if (count == phase_settle_last) begin
            state_next = ON;
          end
        end

        default: begin
          if (restart || !chopping) begin
            count_next = '0;
            if (restart) begin
              state_next = SETTLE;
            end
          end else if (count == phase_last) begin
            state_next = PHASE_SETTLE;
            count_next = '0;
            phase_next = !phase;
          end
        end
      endcase
    end

    if (state_next == OFF || state_next == WAKE || state_next == SETTLE) begin
      phase_next = 1'b0;
    end
  end

  // Register the phase and the chopping mode in use
  // CHOP_EN is taken in every state like the code, so a change in OFF or WAKE
  // needs no restart.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      phase    <= 1'b0;
      chopping <= 1'b0;
    end else begin
      phase    <= phase_next;
      chopping <= chop_sync;
    end
  end

  // Register state and outputs
  // Outputs are decoded from the next state into their own flops, so they
  // change with the state and never glitch. The code is taken in every state, and
  // READY falls on the edge that moves GAIN_SEL, because a restart leaves ON.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state    <= OFF;
      count    <= '0;
      bias_en  <= 1'b0;
      clamp    <= 1'b1;
      ready    <= 1'b0;
      gain_sel <= 2'b00;
    end else begin
      state    <= state_next;
      count    <= count_next;
      bias_en  <= (state_next != OFF);
      clamp    <= (state_next == OFF) || (state_next == WAKE);
      ready    <= (state_next == ON);
      gain_sel <= gain_sync;
    end
  end

endmodule
