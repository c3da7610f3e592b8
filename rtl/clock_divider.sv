// =============================================================================
// clock_divider.sv  word clock at half the serial clock
// =============================================================================

module clock_divider (
  input  logic clk_serial_i,
  input  logic rst_ni,
  output logic clk_word_o
);

  logic toggle_q;

  always_ff @(posedge clk_serial_i or negedge rst_ni) begin
    if (!rst_ni) begin
      toggle_q <= 1'b0;
    end else begin
      toggle_q <= ~toggle_q;
    end
  end

  // The word clock leaves through a gate, so that the layout flow's generated
  // clock sits on a gate output rather than on the register, where it stops
  // the clock tree builder. toggle_q is already low in reset, so the gate
  // moves no edge.
  assign clk_word_o = toggle_q & rst_ni;

endmodule
