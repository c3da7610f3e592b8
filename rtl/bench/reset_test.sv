// =============================================================================
// reset_test.sv  unknown output bits of the logic top after reset
// =============================================================================

`timescale 1ps / 1ps

module reset_test;

  localparam int unsigned SerialHalfPeriod = 250;
  // Transmit clock a quarter period behind the receive clock
  localparam int unsigned TransmitDelay    = 125;
  // Serial clocks from the release of rst_ni to the first check: two for the
  // serial synchronisers and two word clocks for the word synchronisers,
  // with margin
  localparam int unsigned ReleaseClocks    = 12;
  // Serial clocks checked before and after the checker and the PRBS7
  // generator are enabled, both before any training start
  localparam int unsigned IdleClocks       = 96;
  localparam int unsigned EnabledClocks    = 256;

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

  // Received streams alternate, so that the receive words are not constant
  always @(negedge clk_rx_serial) begin
    rx_stream <= ~rx_stream;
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

  function automatic int count_unknown(input logic [127:0] bits, input int width);
    int count;
    count = 0;
    for (int b = 0; b < width; b++) begin
      if (bits[b] === 1'bx || bits[b] === 1'bz) begin
        count++;
      end
    end
    return count;
  endfunction

  // Unknown or floating bits among all outputs
  function automatic int unknown_bits();
    return count_unknown({tx_stream, trim_code, cal, vref_code, clk_word, rx_word, read_data},
                         $bits(tx_stream) + $bits(trim_code) + 1 + $bits(vref_code) + 1 +
                         $bits(rx_word) + $bits(read_data));
  endfunction

  int unknown;
  int checks;

  // All outputs between serial edges, with the register address stepped so
  // that every register is read, ERRORS and the trim codes among them
  task automatic check_outputs(input int clocks);
    for (int n = 0; n < clocks; n++) begin
      @(negedge clk_rx_serial);
      address = 5'(checks);
      #1;
      unknown += unknown_bits();
      checks++;
    end
  endtask

  initial begin
    unknown = 0;
    checks  = 0;

    // Reset held over several clocks of both domains. The serial clocks run,
    // so the transmit stream and the word clock must be known in reset; the
    // word domains have no clock until their dividers start.
    repeat (4) @(negedge clk_rx_serial);
    for (int n = 0; n < 6; n++) begin
      @(negedge clk_rx_serial);
      #1;
      unknown += count_unknown({tx_stream, clk_word}, $bits(tx_stream) + 1);
    end

    rst_n = 1'b1;
    repeat (ReleaseClocks) @(negedge clk_rx_serial);
    check_outputs(IdleClocks);

    // Checker and PRBS7 generator enabled by a control write
    @(negedge clk_word);
    address    = 5'h00;
    write_data = 16'h0005;
    write      = 1'b1;
    @(negedge clk_word);
    write      = 1'b0;
    check_outputs(EnabledClocks);

    $display("unknown_outputs = %0d", unknown);
    $finish(0);
  end

endmodule
