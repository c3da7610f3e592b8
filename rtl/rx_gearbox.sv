// =============================================================================
// rx_gearbox.sv  eight 2 Gb/s streams to 16-bit words
// =============================================================================

module rx_gearbox (
  input  logic        clk_serial_i,
  input  logic        rst_serial_ni,
  input  logic        clk_word_i,
  input  logic [7:0]  stream_i,
  output logic [15:0] word_o
);

  logic [7:0]  capture_q;
  logic [7:0]  earlier_q;
  logic [15:0] assembled_q;
  logic [15:0] word_q;

  // phase_q runs in step with the clock divider's toggle, which is the word
  // clock. assembled_q changes only on the serial edges where the word clock
  // falls, so it is steady when the word clock rises.
  logic phase_q;

  always_ff @(posedge clk_serial_i) begin
    if (!rst_serial_ni) begin
      phase_q <= 1'b0;
    end else begin
      phase_q <= ~phase_q;
    end
  end

  // Stream pipeline, filled from the streams while the word clock is held
  always_ff @(posedge clk_serial_i) begin
    capture_q <= stream_i;
    if (!phase_q) begin
      earlier_q <= capture_q;
    end else begin
      assembled_q <= {capture_q, earlier_q};
    end
  end

  always_ff @(posedge clk_word_i) begin
    word_q <= assembled_q;
  end

  assign word_o = word_q;

endmodule
