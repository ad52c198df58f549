// Sequencer counts, known answer

module seq_timing_known #(
  parameter int WAKE_CYCLES = 31,
  parameter int SETTLE_CYCLES = 62, // slowest code plus 1 us
  parameter int CHOP_SETTLE_CYCLES_CODE0 = 23,
  parameter int CHOP_SETTLE_CYCLES_CODE1 = 45,
  parameter int CHOP_SETTLE_CYCLES_CODE2 = CHOP_SETTLE_CYCLES_CODE1 + 30,
  parameter int CHOP_READY_CYCLES = 12
) (
  input  logic clk,
  output logic ready
);

  // CHOP_SETTLE_CYCLES_CODE0 = 99 in a comment is not read
  localparam int PHASE_CYCLES_CODE0 = CHOP_SETTLE_CYCLES_CODE0 + CHOP_READY_CYCLES;

  always_ff @(posedge clk) ready <= (PHASE_CYCLES_CODE0 > WAKE_CYCLES);

endmodule
