// WIGSA wake-up sequencer

`timescale 1ns/1ps

// SETTLE_CYCLES is the slowest settling measured after a code change, 5.0 us to
// within 5 mV after 00 to 10 at ff_hot, plus 1 us.
module wigsa_seq #(
  parameter int WAKE_CYCLES = 30,
  parameter int SETTLE_CYCLES = 60
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       pd,
  input  logic       vdda_ok,
  input  logic [1:0] gain,
  output logic       bias_en,
  output logic       clamp,
  output logic       ready,
  output logic [1:0] gain_sel
);

  localparam int LONGEST = (WAKE_CYCLES > SETTLE_CYCLES) ? WAKE_CYCLES : SETTLE_CYCLES;
  localparam int COUNT_WIDTH = $clog2(LONGEST + 1);

  typedef enum logic [1:0] {
    OFF    = 2'd0,
    WAKE   = 2'd1,
    SETTLE = 2'd2,
    ON     = 2'd3
  } state_t;

  state_t state, state_next;
  logic [COUNT_WIDTH-1:0] count, count_next;
  logic pd_meta, pd_sync;
  logic [1:0] gain_meta, gain_sync;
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

  // Restart the settling on a new code
  // Each bit has its own synchroniser, so a change of both bits can pass through an
  // intermediate code for a cycle. Every step restarts the count, so READY waits for
  // the last one.
  assign restart = (gain_sync != gain_sel);

  // Choose next state
  always_comb begin
    state_next = state;
    count_next = count + 1'b1;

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
          end
        end

        default: begin
          count_next = '0;
          if (restart) begin
            state_next = SETTLE;
          end
        end
      endcase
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
