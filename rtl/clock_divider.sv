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

  assign clk_word_o = toggle_q;

endmodule
