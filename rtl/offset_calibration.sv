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
  // The OFFSETn registers hold the search codes while it runs
  input  logic [Slicers-1:0][7:0] offset_i,
  output logic [Slicers-1:0]      offset_write_o,
  output logic [Slicers-1:0][7:0] offset_o,
  output logic                    done_o,
  output logic [Slicers-1:0][7:0] code_o,
  output logic [Slicers-1:0]      pinned_o
);

  localparam int unsigned SettleWords = 4;
  localparam int unsigned CountWords  = 32;
  localparam int unsigned StepWords   = SettleWords + CountWords;
  // Half of the 128 decisions counted a step
  localparam logic [7:0]  Majority    = 8'd64;

  logic            busy_q;
  logic            done_q;
  logic [1:0]      pass_q;
  logic [2:0]      step_q;
  logic [5:0]      timer_q;
  logic [1:0][7:0] ones_q;

  // Slicers of a pass. Passes 0 and 1 take sp, 2 and 3 take sn; the pass
  // takes phases 0 and 2, or 1 and 3, and forces the two phases before them.
  function automatic logic [2:0] pass_slicer(input logic [1:0] pass, input logic second);
    return {second, pass[0], pass[1]};
  endfunction

  function automatic logic searched_first_pass(input logic [2:0] slicer);
    return slicer == pass_slicer(2'd0, 1'b0) || slicer == pass_slicer(2'd0, 1'b1);
  endfunction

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
  assign slicer_first  = pass_slicer(pass_q, 1'b0);
  assign slicer_second = pass_slicer(pass_q, 1'b1);
  // Code 0 makes the forced slicers decide 1, so the next phase selects sp;
  // code 255 makes them decide 0, so it selects sn.
  assign end_code      = sn_pass ? 8'd255 : 8'd0;
  assign step_bit      = 8'h80 >> step_q;

  // Slicers under search in this pass and the next
  logic [Slicers-1:0] searched;
  logic [Slicers-1:0] upcoming;

  always_comb begin
    for (int unsigned i = 0; i < Slicers; i++) begin
      searched[i] = (3'(i) == slicer_first) || (3'(i) == slicer_second);
      upcoming[i] = (3'(i) == pass_slicer(pass_q + 2'd1, 1'b0)) ||
                    (3'(i) == pass_slicer(pass_q + 2'd1, 1'b1));
    end
  end

  // Codes applied during the pass
  always_comb begin
    for (int unsigned i = 0; i < Slicers; i++) begin
      if (searched[i]) begin
        code_o[i] = offset_i[i] | step_bit;
      end else if (2'(i / 2) == phase_first || 2'(i / 2) == phase_second) begin
        code_o[i] = offset_i[i];
      end else begin
        code_o[i] = end_code;
      end
    end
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

  // Search codes. A start sets every offset to its reset code and the two
  // of the first pass to 0; each step end sets the step bit where it is
  // kept, and each pass end clears the two offsets of the next pass.
  always_comb begin
    for (int unsigned i = 0; i < Slicers; i++) begin
      offset_write_o[i] = 1'b0;
      offset_o[i]       = offset_i[i] | step_bit;
      // An abort leaves the codes where the search stopped
      if (start_i && !abort_i) begin
        offset_write_o[i] = 1'b1;
        offset_o[i]       = searched_first_pass(3'(i)) ? 8'd0 : OffsetReset;
      end else if (step_end && searched[i] && !abort_i) begin
        offset_write_o[i] = (3'(i) == slicer_first) ? keep_first : keep_second;
      end else if (pass_end && upcoming[i] && pass_q != 2'd3 && !abort_i) begin
        offset_write_o[i] = 1'b1;
        offset_o[i]       = '0;
      end
    end
  end

  // Control
  always_ff @(posedge clk_i) begin
    if (!rst_ni) begin
      busy_q <= 1'b0;
      done_q <= 1'b0;
    end else begin
      done_q <= 1'b0;
      if (abort_i) begin
        busy_q <= 1'b0;
      end else if (start_i) begin
        busy_q <= 1'b1;
      end else if (pass_end && pass_q == 2'd3) begin
        busy_q <= 1'b0;
        done_q <= 1'b1;
      end
    end
  end

  // Pass, step and counts, set by each start
  always_ff @(posedge clk_i) begin
    if (start_i && !abort_i) begin
      pass_q  <= '0;
      step_q  <= '0;
      timer_q <= '0;
      ones_q  <= '0;
    end else if (busy_q && !abort_i) begin
      timer_q <= step_end ? '0 : timer_q + 1'b1;

      // Count ones after the codes have settled
      if (timer_q >= 6'(SettleWords)) begin
        ones_q[0] <= ones_q[0] + 8'(ones_first);
        ones_q[1] <= ones_q[1] + 8'(ones_second);
      end

      if (step_end) begin
        ones_q <= '0;
        step_q <= step_q + 1'b1;
      end
      if (pass_end) begin
        pass_q <= pass_q + 1'b1;
      end
    end
  end

  always_comb begin
    for (int unsigned i = 0; i < Slicers; i++) begin
      pinned_o[i] = (offset_i[i] == 8'd0) || (offset_i[i] == 8'd255);
    end
  end

  assign done_o = done_q;

endmodule
