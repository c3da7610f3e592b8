// =============================================================================
// h1_search.sv  coarse h1, Vref and fine h1 sweeps against the checker
// =============================================================================

module h1_search
  import gisdq_logic_pkg::*;
(
  input  logic                    clk_i,
  input  logic                    rst_ni,
  input  logic                    start_i,
  input  logic                    abort_i,
  input  logic [4:0]              vref_start_i,
  input  logic [Slicers-1:0][2:0] slicer_errors_i,
  input  logic [Slicers-1:0]      saturated_i,
  output logic                    done_o,
  output logic [7:0]              trial_h1_o,
  output logic [4:0]              trial_vref_o,
  output logic [Slicers-1:0][7:0] h1_o,
  output logic [4:0]              vref_o,
  output logic [Slicers-1:0]      clean_o,
  // Step record
  output logic                    step_end_o,
  output sweep_e                  step_sweep_o,
  output logic [8:0]              step_code_o,
  output logic [11:0]             step_errors_o,
  output logic [Slicers-1:0][8:0] step_slicer_errors_o
);

  // Each step waits SettleWords for the codes to pass the slicers, the
  // gearbox and the checker, then counts CountWords.
  localparam int unsigned SettleWords = 8;
  localparam int unsigned CountWords  = 64;
  localparam int unsigned StepWords   = SettleWords + CountWords;
  localparam int unsigned CoarseSteps = 32;
  localparam int unsigned VrefSteps   = 32;
  localparam int unsigned FineSteps   = 17;
  localparam int unsigned CoarseStep  = 8;
  // Score of a slicer whose step is skipped: every one of its decisions wrong
  localparam logic [8:0]  AllErrors   = 9'(4 * CountWords);

  logic                    busy_q;
  logic                    done_q;
  sweep_e                  sweep_q;
  logic [4:0]              index_q;
  logic [6:0]              timer_q;
  logic [Slicers-1:0][8:0] count_q;
  logic signed [7:0]       coarse_h1_q;
  logic [4:0]              vref_q;

  // Trial h1 code and its range flag, kept in registers of their own so that
  // no adder lies between the sweep state and the applied codes. Fine h1
  // runs from eight below to eight above the coarse choice, and a step
  // outside the signed range is skipped for every slicer.
  logic signed [8:0] trial_h1;
  logic signed [8:0] trial_h1_q;
  logic              out_of_range_q;
  logic [4:0]        last_index;

  always_comb begin
    unique case (sweep_q)
      SweepCoarse: last_index = 5'(CoarseSteps - 1);
      SweepVref:   last_index = 5'(VrefSteps - 1);
      default:     last_index = 5'(FineSteps - 1);
    endcase
  end

  assign trial_h1_o   = out_of_range_q ? 8'd0 : trial_h1_q[7:0];
  assign trial_vref_o = (busy_q && sweep_q == SweepVref) ? index_q : vref_q;

  // Record of the step that ended, held until the next one ends
  logic       step_end;
  logic       sweep_last;
  sweep_e     record_sweep_q;
  logic [4:0] record_index_q;
  logic [8:0] record_code_q;
  logic       record_last_q;

  assign step_end   = busy_q && (timer_q == 7'(StepWords - 1));
  assign sweep_last = step_end && (index_q == last_index);

  // Score pipeline. On step_end count_q takes the step's last word, or
  // AllErrors for a skipped slicer, and then holds each slicer's score until
  // the next step starts counting. The eight scores are summed in three
  // registered stages of pairs, because the flow maps every adder to a
  // ripple-carry chain of about 60 ps a bit at the slow corner.
  // score_stage_q[k] marks the clock k + 1 after step_end: scores, pairs,
  // halves and the total are ready in turn.
  logic [3:0]       score_stage_q;
  logic [3:0][9:0]  pair_score_q;
  logic [1:0][10:0] half_score_q;
  logic [11:0]      total_score_q;

  // Sweep control. The choice of a sweep is taken the clock after the total
  // tracker has taken the sweep's last step, and the next sweep's first step
  // holds its timer at 0 until then, so that its codes settle as long as any
  // other step's.
  logic choosing_q;
  logic choose_q;
  logic sweep_clear;
  logic search_end;

  assign sweep_clear = start_i || choose_q;
  assign search_end  = score_stage_q[1] && record_last_q && (record_sweep_q == SweepFine);

  logic [4:0]              total_middle;
  logic [Slicers-1:0][4:0] fine_middle;
  logic [Slicers-1:0][8:0] fine_lowest;
  logic [Slicers-1:0][7:0] fine_h1;
  logic [Slicers-1:0][7:0] h1_q;

  // Next trial code
  always_comb begin
    trial_h1 = trial_h1_q;
    if (start_i && !abort_i) begin
      trial_h1 = -9'sd128;
    end else if (busy_q && !abort_i) begin
      if (step_end && !sweep_last && sweep_q == SweepCoarse) begin
        trial_h1 = trial_h1_q + 9'(CoarseStep);
      end
      if (step_end && !sweep_last && sweep_q == SweepFine) begin
        trial_h1 = trial_h1_q + 1'b1;
      end
      if (choose_q && sweep_q == SweepVref) begin
        trial_h1 = -9'sd128 + 9'(CoarseStep * total_middle);
      end
      if (choose_q && sweep_q == SweepFine) begin
        trial_h1 = {coarse_h1_q[7], coarse_h1_q} - 9'sd8;
      end
    end
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      busy_q         <= 1'b0;
      done_q         <= 1'b0;
      sweep_q        <= SweepCoarse;
      index_q        <= '0;
      timer_q        <= '0;
      count_q        <= '0;
      coarse_h1_q    <= '0;
      vref_q         <= VrefReset;
      h1_q           <= '0;
      trial_h1_q     <= '0;
      out_of_range_q <= 1'b0;
      score_stage_q  <= '0;
      choosing_q     <= 1'b0;
      choose_q       <= 1'b0;
    end else begin
      done_q         <= search_end;
      trial_h1_q     <= trial_h1;
      out_of_range_q <= (trial_h1[8] != trial_h1[7]);
      score_stage_q  <= {score_stage_q[2:0], step_end};
      choose_q       <= score_stage_q[3] && record_last_q && (record_sweep_q != SweepFine);
      // The fine trackers take the last step one clock after step_end, and
      // the trained codes are registered one clock later, with done.
      if (search_end) begin
        h1_q <= fine_h1;
      end
      if (abort_i) begin
        busy_q        <= 1'b0;
        done_q        <= 1'b0;
        score_stage_q <= '0;
        choosing_q    <= 1'b0;
        choose_q      <= 1'b0;
      end else if (start_i) begin
        busy_q      <= 1'b1;
        sweep_q     <= SweepCoarse;
        index_q     <= '0;
        timer_q     <= '0;
        count_q     <= '0;
        coarse_h1_q <= '0;
        vref_q      <= vref_start_i;
        choosing_q  <= 1'b0;
      end else if (busy_q) begin
        timer_q <= (step_end || choosing_q) ? '0 : timer_q + 1'b1;

        // Count after the codes have settled
        for (int unsigned i = 0; i < Slicers; i++) begin
          if (step_end && (saturated_i[i] || out_of_range_q)) begin
            count_q[i] <= AllErrors;
          end else if (timer_q == 7'(SettleWords)) begin
            count_q[i] <= 9'(slicer_errors_i[i]);
          end else if (timer_q > 7'(SettleWords)) begin
            count_q[i] <= count_q[i] + 9'(slicer_errors_i[i]);
          end
        end

        if (step_end) begin
          index_q <= sweep_last ? '0 : index_q + 1'b1;
        end

        if (sweep_last) begin
          unique case (sweep_q)
            SweepCoarse: begin
              sweep_q    <= SweepVref;
              choosing_q <= 1'b1;
            end
            SweepVref: begin
              sweep_q    <= SweepFine;
              choosing_q <= 1'b1;
            end
            default: begin
              busy_q <= 1'b0;
            end
          endcase
        end

        if (choose_q) begin
          choosing_q <= 1'b0;
        end
        if (choose_q && sweep_q == SweepVref) begin
          coarse_h1_q <= 8'(-9'sd128 + 9'(CoarseStep * total_middle));
        end
        if (choose_q && sweep_q == SweepFine) begin
          vref_q <= total_middle;
        end
      end
    end
  end

  // Step record and summed score
  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      record_sweep_q <= SweepCoarse;
      record_index_q <= '0;
      record_code_q  <= '0;
      record_last_q  <= 1'b0;
      pair_score_q   <= '0;
      half_score_q   <= '0;
      total_score_q  <= '0;
    end else begin
      if (step_end) begin
        record_sweep_q <= sweep_q;
        record_index_q <= index_q;
        record_code_q  <= (sweep_q == SweepVref) ? 9'(index_q) : trial_h1_q;
        record_last_q  <= sweep_last;
      end
      if (score_stage_q[0]) begin
        for (int unsigned k = 0; k < Slicers / 2; k++) begin
          pair_score_q[k] <= 10'(count_q[2*k]) + 10'(count_q[2*k+1]);
        end
      end
      if (score_stage_q[1]) begin
        for (int unsigned k = 0; k < Slicers / 4; k++) begin
          half_score_q[k] <= 11'(pair_score_q[2*k]) + 11'(pair_score_q[2*k+1]);
        end
      end
      if (score_stage_q[2]) begin
        total_score_q <= 12'(half_score_q[0]) + 12'(half_score_q[1]);
      end
    end
  end

  // Plateau of the summed score in coarse h1 and Vref, of each slicer in fine h1
  plateau_tracker #(
    .ErrorBits (12),
    .IndexBits (5)
  ) total_plateau (
    .clk_i,
    .rst_ni,
    .clear_i  (sweep_clear),
    .sample_i (score_stage_q[3] && record_sweep_q != SweepFine),
    .index_i  (record_index_q),
    .errors_i (total_score_q),
    .middle_o (total_middle),
    .lowest_o ()
  );

  for (genvar i = 0; i < Slicers; i++) begin : gen_fine
    plateau_tracker #(
      .ErrorBits (9),
      .IndexBits (5)
    ) fine_plateau (
      .clk_i,
      .rst_ni,
      .clear_i  (start_i),
      .sample_i (score_stage_q[0] && record_sweep_q == SweepFine),
      .index_i  (record_index_q),
      .errors_i (count_q[i]),
      .middle_o (fine_middle[i]),
      .lowest_o (fine_lowest[i])
    );

    logic signed [8:0] chosen;

    assign chosen     = {coarse_h1_q[7], coarse_h1_q} - 9'sd8 + 9'(fine_middle[i]);
    assign fine_h1[i] = (chosen > 9'sd127)  ? 8'h7f :
                        (chosen < -9'sd128) ? 8'h80 : chosen[7:0];
    assign clean_o[i] = (fine_lowest[i] == '0);
  end

  assign done_o               = done_q;
  assign h1_o                 = h1_q;
  assign vref_o               = vref_q;
  assign step_end_o           = score_stage_q[3];
  assign step_sweep_o         = record_sweep_q;
  assign step_code_o          = record_code_q;
  assign step_errors_o        = total_score_q;
  assign step_slicer_errors_o = count_q;

endmodule
