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

  // Write side, running every word clock
  logic [15:0]            entries_q [Entries];
  logic [PointerBits-1:0] write_pointer_q;
  logic [PointerBits-1:0] write_gray_q;
  logic                   write_running_q;

  always_ff @(posedge clk_write_i or negedge rst_write_ni) begin
    if (!rst_write_ni) begin
      write_pointer_q <= '0;
      write_gray_q    <= '0;
      write_running_q <= 1'b0;
      for (int unsigned e = 0; e < Entries; e++) begin
        entries_q[e] <= '0;
      end
    end else begin
      entries_q[write_pointer_q] <= word_i;
      write_pointer_q            <= write_pointer_q + 1'b1;
      write_gray_q               <= (write_pointer_q + 1'b1) ^ ((write_pointer_q + 1'b1) >> 1);
      write_running_q            <= 1'b1;
    end
  end

  // Clock crossing into the read domain
  logic [1:0]             running_sync_q;
  logic [PointerBits-1:0] gray_sync_q [2];

  always_ff @(posedge clk_read_i or negedge rst_read_ni) begin
    if (!rst_read_ni) begin
      running_sync_q <= '0;
      gray_sync_q[0] <= '0;
      gray_sync_q[1] <= '0;
    end else begin
      running_sync_q <= {running_sync_q[0], write_running_q};
      gray_sync_q[0] <= write_gray_q;
      gray_sync_q[1] <= gray_sync_q[0];
    end
  end

  logic [PointerBits-1:0] write_seen;

  always_comb begin
    write_seen[PointerBits-1] = gray_sync_q[1][PointerBits-1];
    for (int b = PointerBits - 2; b >= 0; b--) begin
      write_seen[b] = write_seen[b+1] ^ gray_sync_q[1][b];
    end
  end

  // Read side. The synchronised pointer is about three word clocks old when
  // the first entry is read, so starting one entry below it keeps the read
  // pointer three to four entries behind the write pointer at any phase
  // between the two word clocks. entries_q crosses into the read clock
  // without a synchroniser, because each entry is then written more than two
  // word clocks before its read and rewritten four or more after it.
  logic [PointerBits-1:0] read_pointer_q;
  logic                   read_running_q;
  logic [15:0]            read_word_q;

  always_ff @(posedge clk_read_i or negedge rst_read_ni) begin
    if (!rst_read_ni) begin
      read_pointer_q <= '0;
      read_running_q <= 1'b0;
      read_word_q    <= '0;
    end else if (read_running_q) begin
      read_pointer_q <= read_pointer_q + 1'b1;
      read_word_q    <= entries_q[read_pointer_q];
    end else if (running_sync_q[1]) begin
      read_pointer_q <= write_seen - PointerBits'(1);
      read_running_q <= 1'b1;
    end
  end

  // Serial side. read_word_q changes only where the read clock rises, and is
  // taken on the serial edges where it falls.
  logic       phase_q;
  logic [7:0] later_q;
  logic [7:0] stream_q;

  always_ff @(posedge clk_serial_i or negedge rst_serial_ni) begin
    if (!rst_serial_ni) begin
      phase_q  <= 1'b0;
      later_q  <= '0;
      stream_q <= '0;
    end else begin
      phase_q <= ~phase_q;
      if (phase_q) begin
        stream_q <= read_word_q[7:0];
        later_q  <= read_word_q[15:8];
      end else begin
        stream_q <= later_q;
      end
    end
  end

  assign stream_o = stream_q;

endmodule
