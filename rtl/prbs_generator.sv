// =============================================================================
// prbs_generator.sv  PRBS7 transmit words, sixteen bits a clock
// =============================================================================

module prbs_generator
  import gisdq_logic_pkg::*;
(
  input  logic        clk_i,
  input  logic        rst_ni,
  input  logic        enable_i,
  output logic [15:0] word_o
);

  logic [6:0] state_q;

  // The seed is loaded in reset and while disabled, so every enable starts
  // the sequence from a non-zero state.
  always_ff @(posedge clk_i) begin
    if (!rst_ni || !enable_i) begin
      state_q <= PrbsSeed;
    end else begin
      state_q <= prbs_advance(state_q);
    end
  end

  assign word_o = enable_i ? prbs_word(state_q) : '0;

endmodule
