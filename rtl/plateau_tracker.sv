// =============================================================================
// plateau_tracker.sv  middle of the longest lowest-error run of a sweep
// =============================================================================

module plateau_tracker #(
  parameter int unsigned ErrorBits = 12,
  parameter int unsigned IndexBits = 5
) (
  input  logic                 clk_i,
  input  logic                 rst_ni,
  input  logic                 clear_i,
  input  logic                 sample_i,
  input  logic [IndexBits-1:0] index_i,
  input  logic [ErrorBits-1:0] errors_i,
  output logic [IndexBits-1:0] middle_o,
  output logic [ErrorBits-1:0] lowest_o
);

  logic                 seen_q;
  logic [ErrorBits-1:0] lowest_q;
  logic                 run_open_q;
  logic [IndexBits-1:0] run_start_q;
  logic [IndexBits:0]   run_length_q;
  logic [IndexBits-1:0] best_start_q;
  logic [IndexBits:0]   best_length_q;

  logic [IndexBits:0] run_length;

  assign run_length = run_length_q + 1'b1;

  // A lower count starts the record again. An equal count extends the open
  // run or opens a new one; the first of two equally long runs is kept.
  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      seen_q        <= 1'b0;
      lowest_q      <= '0;
      run_open_q    <= 1'b0;
      run_start_q   <= '0;
      run_length_q  <= '0;
      best_start_q  <= '0;
      best_length_q <= '0;
    end else if (clear_i) begin
      seen_q     <= 1'b0;
      run_open_q <= 1'b0;
    end else if (sample_i) begin
      seen_q <= 1'b1;
      if (!seen_q || errors_i < lowest_q) begin
        lowest_q      <= errors_i;
        run_open_q    <= 1'b1;
        run_start_q   <= index_i;
        run_length_q  <= 1;
        best_start_q  <= index_i;
        best_length_q <= 1;
      end else if (errors_i == lowest_q) begin
        run_open_q <= 1'b1;
        if (run_open_q) begin
          run_length_q <= run_length;
          if (run_length > best_length_q) begin
            best_start_q  <= run_start_q;
            best_length_q <= run_length;
          end
        end else begin
          run_start_q  <= index_i;
          run_length_q <= 1;
        end
      end else begin
        run_open_q <= 1'b0;
      end
    end
  end

  assign middle_o = best_start_q + IndexBits'((best_length_q - 1'b1) >> 1);
  assign lowest_o = lowest_q;

endmodule
