// =============================================================================
// prbs_checker.sv  PRBS7 checker with tolerant lock, errors per slicer
// =============================================================================

module prbs_checker
  import gisdq_logic_pkg::*;
(
  input  logic                    clk_i,
  input  logic                    rst_ni,
  input  logic                    enable_i,
  input  logic [15:0]             word_i,
  output logic                    locked_o,
  output logic [4:0]              errors_o,
  output logic [Slicers-1:0][2:0] slicer_errors_o
);

  // A trial accepts the seed when at most AcceptErrors of the next
  // TrialWords * 16 bits disagree.
  localparam int unsigned TrialWords   = 4;
  localparam int unsigned AcceptErrors = 4;

  typedef enum logic [1:0] {
    CheckSeed,
    CheckTrial,
    CheckLocked
  } check_e;

  check_e          state_q;
  logic [6:0]      reference_q;
  logic [2:0]      trial_words_q;
  logic [6:0]      trial_errors_q;
  logic [1:0][3:0] mismatches_q;
  logic            counting_q;
  logic            locked_q;
  logic            previous_bit_q;

  logic [6:0]  reference;
  logic [15:0] mismatch;
  logic [6:0]  trial_errors;

  always_comb begin
    reference = reference_q;
    unique case (state_q)
      CheckSeed:               reference = prbs_seed(word_i);
      CheckTrial, CheckLocked: reference = prbs_advance(reference_q);
      default:                 reference = reference_q;
    endcase
  end

  assign mismatch     = prbs_word(reference_q) ^ word_i;
  assign trial_errors = trial_errors_q + 7'(mismatches_q[0]) + 7'(mismatches_q[1]);

  // Reference state. The seed is loaded in reset and while disabled, and a
  // received word replaces it in the seed state.
  always_ff @(posedge clk_i) begin
    if (!rst_ni || !enable_i) begin
      reference_q <= PrbsSeed;
    end else begin
      reference_q <= reference;
    end
  end

  // Lock search. mismatches_q counts each half of the previous word, so a
  // trial takes TrialWords + 1 clocks and adds the counts of its words on
  // the last TrialWords of them.
  always_ff @(posedge clk_i) begin
    if (!rst_ni || !enable_i) begin
      state_q <= CheckSeed;
    end else begin
      unique case (state_q)
        // PRBS7 never holds seven zeros, and a zero seed would accept a
        // receiver stuck at 0, so such a seed is never tried.
        CheckSeed: begin
          if (reference != '0) begin
            state_q <= CheckTrial;
          end
        end
        CheckTrial: begin
          if (trial_words_q == 3'(TrialWords)) begin
            if (trial_errors <= 7'(AcceptErrors)) begin
              state_q <= CheckLocked;
            end else begin
              state_q <= CheckSeed;
            end
          end
        end
        CheckLocked: ;
        default: state_q <= CheckSeed;
      endcase
    end
  end

  // Trial counts, cleared in the seed state
  always_ff @(posedge clk_i) begin
    if (state_q != CheckTrial) begin
      trial_words_q  <= '0;
      trial_errors_q <= '0;
    end else begin
      trial_words_q <= trial_words_q + 1'b1;
      if (trial_words_q != '0) begin
        trial_errors_q <= trial_errors;
      end
    end
  end

  // Bits in error. Until the checker has locked, every bit counts as wrong.
  logic [15:0] error_bits;
  logic [15:0] previous_bits;

  assign error_bits    = (state_q == CheckLocked) ? mismatch : '1;
  assign previous_bits = {word_i[14:0], previous_bit_q};

  // Errors of each slicer, by phase and decided previous bit
  logic [Slicers-1:0][2:0] slicer_errors;

  always_comb begin
    for (int unsigned i = 0; i < Slicers; i++) begin
      slicer_errors[i] = '0;
      for (int unsigned j = 0; j < WordBits; j++) begin
        if ((j % 4) == (i / 2) && error_bits[j] && (previous_bits[j] == ((i % 2) == 0))) begin
          slicer_errors[i] = slicer_errors[i] + 3'd1;
        end
      end
    end
  end

  // The word's error count is added from the two half-word mismatch counts
  // one clock later: all sixteen bits before lock, none while disabled.
  logic [4:0]              errors_q;
  logic [Slicers-1:0][2:0] slicer_errors_q;

  always_ff @(posedge clk_i) begin
    previous_bit_q  <= word_i[WordBits-1];
    mismatches_q    <= {count_byte_ones(mismatch[15:8]), count_byte_ones(mismatch[7:0])};
    counting_q      <= enable_i;
    locked_q        <= (state_q == CheckLocked);
    errors_q        <= !counting_q ? '0 :
                       locked_q    ? 5'(mismatches_q[0]) + 5'(mismatches_q[1]) : 5'(WordBits);
    slicer_errors_q <= enable_i ? slicer_errors : '0;
  end

  assign locked_o        = (state_q == CheckLocked);
  assign errors_o        = errors_q;
  assign slicer_errors_o = slicer_errors_q;

endmodule
