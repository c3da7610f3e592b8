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

  localparam logic [6:0] Seed = 7'h7f;

  logic [6:0] state_q;

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      state_q <= Seed;
    end else if (enable_i) begin
      state_q <= prbs_advance(state_q);
    end
  end

  assign word_o = enable_i ? prbs_word(state_q) : '0;

endmodule
