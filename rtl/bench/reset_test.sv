// =============================================================================
// reset_test.sv  unknown output bits of the logic top after reset
// =============================================================================

`timescale 1ps / 1ps

module reset_test;

  localparam int unsigned SerialHalfPeriod = 250;
  // Transmit clock a quarter period behind the receive clock
  localparam int unsigned TransmitDelay    = 125;

  logic        clk_rx_serial = 1'b0;
  logic        clk_tx_serial = 1'b0;
  logic        rst_n         = 1'b0;
  logic [7:0]  rx_stream     = 8'h00;
  logic [15:0] tx_word       = 16'h0000;
  logic [4:0]  address       = 5'h00;
  logic        write         = 1'b0;
  logic [15:0] write_data    = 16'h0000;

  logic [7:0]      tx_stream;
  logic [7:0][7:0] trim_code;
  logic            cal;
  logic [4:0]      vref_code;
  logic            clk_word;
  logic [15:0]     rx_word;
  logic [15:0]     read_data;

  always #(SerialHalfPeriod) clk_rx_serial = ~clk_rx_serial;

  initial begin
    #(TransmitDelay);
    forever #(SerialHalfPeriod) clk_tx_serial = ~clk_tx_serial;
  end

  gisdq_logic dut (
    .clk_rx_serial_i       (clk_rx_serial),
    .clk_tx_serial_i       (clk_tx_serial),
    .rst_ni                (rst_n),
    .rx_stream_i           (rx_stream),
    .tx_stream_o           (tx_stream),
    .trim_code_o           (trim_code),
    .cal_o                 (cal),
    .vref_code_o           (vref_code),
    .clk_word_o            (clk_word),
    .rx_word_o             (rx_word),
    .tx_word_i             (tx_word),
    .register_address_i    (address),
    .register_write_i      (write),
    .register_write_data_i (write_data),
    .register_read_data_o  (read_data)
  );

  // Unknown or floating bits among all outputs
  function automatic int unknown_bits();
    logic [127:0] outputs;
    int           count;
    outputs = {tx_stream, trim_code, cal, vref_code, clk_word, rx_word, read_data};
    count   = 0;
    for (int b = 0; b < $bits(tx_stream) + $bits(trim_code) + 1 + $bits(vref_code) + 1 +
                        $bits(rx_word) + $bits(read_data); b++) begin
      if (outputs[b] === 1'bx || outputs[b] === 1'bz) begin
        count++;
      end
    end
    return count;
  endfunction

  int unknown;

  initial begin
    unknown = 0;

    // Reset held over several clocks of both domains
    #(20 * SerialHalfPeriod);
    for (int a = 0; a < 32; a++) begin
      address = 5'(a);
      #1;
      unknown += unknown_bits();
    end

    // Released, then run long enough for every reset synchroniser and the
    // transmit read pointer to start
    rst_n = 1'b1;
    #(200 * SerialHalfPeriod);
    for (int a = 0; a < 32; a++) begin
      address = 5'(a);
      #1;
      unknown += unknown_bits();
    end

    $display("unknown_outputs = %0d", unknown);
    $finish(0);
  end

endmodule
