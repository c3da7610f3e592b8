// =============================================================================
// tx_gearbox.sv  elastic buffer and 16-bit words to eight streams
// =============================================================================

module tx_gearbox (
  input  logic        clk_write_i,
  input  logic        rst_write_ni,
  input  logic [15:0] word_i,
  input  logic        clk_serial_i,
  input  logic        rst_serial_ni,
  input  logic        clk_read_i,
  input  logic        rst_read_ni,
  output logic [7:0]  stream_o
);

  localparam int unsigned Entries     = 8;
  localparam int unsigned PointerBits = 3;

  function automatic logic [PointerBits-1:0] gray_to_binary(input logic [PointerBits-1:0] gray);
    gray_to_binary[PointerBits-1] = gray[PointerBits-1];
    for (int b = PointerBits - 2; b >= 0; b--) begin
      gray_to_binary[b] = gray_to_binary[b+1] ^ gray[b];
    end
  endfunction

  // Write side, running every word clock. The pointer is kept in Gray code
  // alone, because only that form crosses into the read domain.
  logic [15:0]            entries_q [Entries];
  logic [PointerBits-1:0] write_gray_q;
  logic [PointerBits-1:0] write_pointer;
  logic [PointerBits-1:0] write_next;
  logic                   write_running_q;

  assign write_pointer = gray_to_binary(write_gray_q);
  assign write_next    = write_pointer + 1'b1;

  always_ff @(posedge clk_write_i) begin
    if (!rst_write_ni) begin
      write_gray_q    <= '0;
      write_running_q <= 1'b0;
    end else begin
      write_gray_q    <= write_next ^ (write_next >> 1);
      write_running_q <= 1'b1;
    end
  end

  always_ff @(posedge clk_write_i) begin
    entries_q[write_pointer] <= word_i;
  end

  // Clock crossing into the read domain
  logic [1:0]             running_sync_q;
  logic [PointerBits-1:0] gray_sync_q [2];

  always_ff @(posedge clk_read_i) begin
    if (!rst_read_ni) begin
      running_sync_q <= '0;
    end else begin
      running_sync_q <= {running_sync_q[0], write_running_q};
    end
  end

  always_ff @(posedge clk_read_i) begin
    gray_sync_q[0] <= write_gray_q;
    gray_sync_q[1] <= gray_sync_q[0];
  end

  // Read side. The synchronised pointer is about three word clocks old when
  // the first entry is read, so starting one entry below it keeps the read
  // pointer three to four entries behind the write pointer at any phase
  // between the two word clocks. entries_q crosses into the read clock
  // without a synchroniser, because each entry is then written more than two
  // word clocks before its read and rewritten four or more after it. Until
  // the read starts, the read word is zero.
  logic [PointerBits-1:0] read_pointer_q;
  logic                   read_running_q;
  logic [15:0]            read_word_q;

  always_ff @(posedge clk_read_i) begin
    if (!rst_read_ni) begin
      read_running_q <= 1'b0;
    end else if (running_sync_q[1]) begin
      read_running_q <= 1'b1;
    end
  end

  always_ff @(posedge clk_read_i) begin
    if (read_running_q) begin
      read_pointer_q <= read_pointer_q + 1'b1;
      read_word_q    <= entries_q[read_pointer_q];
    end else begin
      read_pointer_q <= gray_to_binary(gray_sync_q[1]) - PointerBits'(1);
      read_word_q    <= '0;
    end
  end

  // Serial side. read_word_q changes only where the read clock rises, and is
  // taken on the serial edges where it falls. The stream stage is held in
  // the read domain's reset, so it starts on a read word that is known.
  // That reset reaches it through read_ready_q, one serial flop, because the
  // read clock's tree leaves the reset only part of a serial period.
  logic       phase_q;
  logic       read_ready_q;
  logic [7:0] later_q;
  logic [7:0] stream_q;

  always_ff @(posedge clk_serial_i) begin
    if (!rst_serial_ni) begin
      phase_q <= 1'b0;
    end else begin
      phase_q <= ~phase_q;
    end
  end

  always_ff @(posedge clk_serial_i) begin
    read_ready_q <= rst_read_ni;
  end

  always_ff @(posedge clk_serial_i) begin
    if (!read_ready_q) begin
      later_q  <= '0;
      stream_q <= '0;
    end else if (phase_q) begin
      stream_q <= read_word_q[7:0];
      later_q  <= read_word_q[15:8];
    end else begin
      stream_q <= later_q;
    end
  end

  assign stream_o = stream_q;

endmodule
