// =============================================================================
// offset_calibration.sv  four-pass binary search of the slicer offset codes
// =============================================================================

module offset_calibration
  import gisdq_logic_pkg::*;
(
  input  logic                    clk_i,
  input  logic                    rst_ni,
  input  logic                    start_i,
  input  logic                    abort_i,
  input  logic [15:0]             word_i,
  output logic                    done_o,
  output logic [Slicers-1:0][7:0] code_o,
  output logic [Slicers-1:0][7:0] offset_o,
  output logic [Slicers-1:0]      pinned_o
);

  localparam int unsigned SettleWords = 4;
  localparam int unsigned CountWords  = 32;
  localparam int unsigned StepWords   = SettleWords + CountWords;
  // Half of the 128 decisions counted a step
  localparam logic [7:0]  Majority    = 8'd64;

  logic                    busy_q;
  logic                    done_q;
  logic [1:0]              pass_q;
  logic [2:0]              step_q;
  logic [5:0]              timer_q;
  logic [1:0][7:0]         search_q;
  logic [1:0][7:0]         ones_q;
  logic [Slicers-1:0][7:0] offset_q;

  // Slicers of the pass. Passes 0 and 1 take sp, 2 and 3 take sn; the pass
  // takes phases 0 and 2, or 1 and 3, and forces the two phases before them.
  logic       sn_pass;
  logic [1:0] phase_first;
  logic [1:0] phase_second;
  logic [2:0] slicer_first;
  logic [2:0] slicer_second;
  logic [7:0] end_code;
  logic [7:0] step_bit;

  assign sn_pass       = pass_q[1];
  assign phase_first   = {1'b0, pass_q[0]};
  assign phase_second  = phase_first + 2'd2;
  assign slicer_first  = {phase_first, sn_pass};
  assign slicer_second = {phase_second, sn_pass};
  // Code 0 makes the forced slicers decide 1, so the next phase selects sp;
  // code 255 makes them decide 0, so it selects sn.
  assign end_code      = sn_pass ? 8'd255 : 8'd0;
  assign step_bit      = 8'h80 >> step_q;

  // Codes applied during the pass
  always_comb begin
    for (int unsigned i = 0; i < Slicers; i++) begin
      code_o[i] = offset_q[i];
      if (2'(i / 2) != phase_first && 2'(i / 2) != phase_second) begin
        code_o[i] = end_code;
      end
    end
    code_o[slicer_first]  = search_q[0] | step_bit;
    code_o[slicer_second] = search_q[1] | step_bit;
  end

  // Decisions of the two phases under calibration in this word
  logic [2:0] ones_first;
  logic [2:0] ones_second;

  always_comb begin
    ones_first  = '0;
    ones_second = '0;
    for (int unsigned j = 0; j < WordBits; j++) begin
      if (2'(j % 4) == phase_first) begin
        ones_first = ones_first + 3'(word_i[j]);
      end
      if (2'(j % 4) == phase_second) begin
        ones_second = ones_second + 3'(word_i[j]);
      end
    end
  end

  logic step_end;
  logic pass_end;
  logic keep_first;
  logic keep_second;

  assign step_end = busy_q && (timer_q == 6'(StepWords - 1));
  assign pass_end = step_end && (step_q == 3'd7);

  // A majority of ones puts the threshold below the input, so the step bit
  // stays set and the code rises. The test ones_q + ones > Majority is read
  // from ones_q alone for each of the five possible counts of the word, so
  // that no adder lies between the word and the search codes.
  logic [4:0] beyond_first;
  logic [4:0] beyond_second;

  always_comb begin
    for (int unsigned k = 0; k <= 4; k++) begin
      beyond_first[k]  = ones_q[0] > Majority - 8'(k);
      beyond_second[k] = ones_q[1] > Majority - 8'(k);
    end
  end

  assign keep_first  = beyond_first[ones_first];
  assign keep_second = beyond_second[ones_second];

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      busy_q   <= 1'b0;
      done_q   <= 1'b0;
      pass_q   <= '0;
      step_q   <= '0;
      timer_q  <= '0;
      search_q <= '0;
      ones_q   <= '0;
      offset_q <= {Slicers{OffsetReset}};
    end else begin
      done_q <= 1'b0;
      if (abort_i) begin
        busy_q <= 1'b0;
      end else if (start_i) begin
        busy_q   <= 1'b1;
        pass_q   <= '0;
        step_q   <= '0;
        timer_q  <= '0;
        search_q <= '0;
        ones_q   <= '0;
        offset_q <= {Slicers{OffsetReset}};
      end else if (busy_q) begin
        timer_q <= step_end ? '0 : timer_q + 1'b1;

        // Count ones after the codes have settled
        if (timer_q >= 6'(SettleWords)) begin
          ones_q[0] <= ones_q[0] + 8'(ones_first);
          ones_q[1] <= ones_q[1] + 8'(ones_second);
        end

        if (step_end) begin
          ones_q      <= '0;
          step_q      <= step_q + 1'b1;
          search_q[0] <= keep_first ? (search_q[0] | step_bit) : search_q[0];
          search_q[1] <= keep_second ? (search_q[1] | step_bit) : search_q[1];
        end

        if (pass_end) begin
          offset_q[slicer_first]  <= keep_first ? (search_q[0] | step_bit) : search_q[0];
          offset_q[slicer_second] <= keep_second ? (search_q[1] | step_bit) : search_q[1];
          search_q                <= '0;
          pass_q                  <= pass_q + 1'b1;
          if (pass_q == 2'd3) begin
            busy_q <= 1'b0;
            done_q <= 1'b1;
          end
        end
      end
    end
  end

  always_comb begin
    for (int unsigned i = 0; i < Slicers; i++) begin
      pinned_o[i] = (offset_q[i] == 8'd0) || (offset_q[i] == 8'd255);
    end
  end

  assign done_o   = done_q;
  assign offset_o = offset_q;

endmodule
