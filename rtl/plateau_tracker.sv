// =============================================================================
// plateau_tracker.sv  middle of the longest lowest-error run of a sweep
// =============================================================================

module plateau_tracker #(
  parameter int unsigned ErrorBits  = 12,
  parameter int unsigned IndexBits  = 5,
  parameter int unsigned LengthBits = IndexBits + 1
) (
  input  logic                 clk_i,
  input  logic                 clear_i,
  input  logic                 sample_i,
  input  logic [IndexBits-1:0] index_i,
  input  logic [ErrorBits-1:0] errors_i,
  output logic [IndexBits-1:0] middle_o,
  output logic [ErrorBits-1:0] lowest_o
);

  // Samples come with consecutive indices, so the open run starts
  // run_length_q indices before the sample, and a run length of 0 marks no
  // open run. The middle of the best run is kept rather than its start, and
  // that of the open run is found beside the error compare, so that no adder
  // follows the tracker.
  logic [ErrorBits-1:0]  lowest_q;
  logic [LengthBits-1:0] run_length_q;
  logic [IndexBits-1:0]  best_middle_q;
  logic [LengthBits-1:0] best_length_q;

  logic [LengthBits-1:0] run_length;
  logic [IndexBits-1:0]  run_middle;

  assign run_length = run_length_q + 1'b1;
  assign run_middle = index_i - IndexBits'(run_length >> 1);

  // A clear sets the lowest count to all ones, which no sweep reaches, so
  // the first sample starts the record. A lower count starts it again. An
  // equal count extends the open run or opens a new one; the first of two
  // equally long runs is kept.
  always_ff @(posedge clk_i) begin
    if (clear_i) begin
      lowest_q     <= '1;
      run_length_q <= '0;
    end else if (sample_i) begin
      if (errors_i < lowest_q) begin
        lowest_q      <= errors_i;
        run_length_q  <= 1;
        best_middle_q <= index_i;
        best_length_q <= 1;
      end else if (errors_i == lowest_q) begin
        run_length_q <= run_length;
        // The extended run is longer than the best one
        if (run_length_q >= best_length_q) begin
          best_middle_q <= run_middle;
          best_length_q <= run_length;
        end
      end else begin
        run_length_q <= '0;
      end
    end
  end

  assign middle_o = best_middle_q;
  assign lowest_o = lowest_q;

endmodule
