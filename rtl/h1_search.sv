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

  // Trial codes. Fine h1 runs from eight below to eight above the coarse
  // choice, and a step outside the signed range is skipped for every slicer.
  logic signed [8:0] trial_h1;
  logic              out_of_range;
  logic [4:0]        last_index;

  always_comb begin
    unique case (sweep_q)
      SweepCoarse: trial_h1 = -9'sd128 + 9'(CoarseStep * index_q);
      SweepVref:   trial_h1 = {coarse_h1_q[7], coarse_h1_q};
      default:     trial_h1 = {coarse_h1_q[7], coarse_h1_q} - 9'sd8 + 9'(index_q);
    endcase
    out_of_range = (trial_h1 < -9'sd128) || (trial_h1 > 9'sd127);
    unique case (sweep_q)
      SweepCoarse: last_index = 5'(CoarseSteps - 1);
      SweepVref:   last_index = 5'(VrefSteps - 1);
      default:     last_index = 5'(FineSteps - 1);
    endcase
  end

  assign trial_h1_o   = out_of_range ? 8'd0 : trial_h1[7:0];
  assign trial_vref_o = (busy_q && sweep_q == SweepVref) ? index_q : vref_q;

  // Scores of the step
  logic                     step_end;
  logic [Slicers-1:0][8:0]  slicer_score;
  logic [11:0]              total_score;

  assign step_end = busy_q && (timer_q == 7'(StepWords - 1));

  always_comb begin
    total_score = '0;
    for (int unsigned i = 0; i < Slicers; i++) begin
      slicer_score[i] = (saturated_i[i] || out_of_range) ? AllErrors :
                        count_q[i] + 9'(slicer_errors_i[i]);
      total_score     = total_score + 12'(slicer_score[i]);
    end
  end

  // Sweep control. The tracker takes the last step of a sweep on the clock
  // that ends it, so the sweep's choice is taken one clock later, from the
  // settle time of the next sweep's first step.
  logic sweep_last;
  logic choose_q;
  logic sweep_clear;

  assign sweep_last  = step_end && (index_q == last_index);
  assign sweep_clear = start_i || choose_q;

  logic [4:0]              total_middle;
  logic [Slicers-1:0][4:0] fine_middle;
  logic [Slicers-1:0][8:0] fine_lowest;

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      busy_q      <= 1'b0;
      done_q      <= 1'b0;
      choose_q    <= 1'b0;
      sweep_q     <= SweepCoarse;
      index_q     <= '0;
      timer_q     <= '0;
      count_q     <= '0;
      coarse_h1_q <= '0;
      vref_q      <= VrefReset;
    end else begin
      done_q   <= 1'b0;
      choose_q <= 1'b0;
      if (abort_i) begin
        busy_q <= 1'b0;
      end else if (start_i) begin
        busy_q      <= 1'b1;
        sweep_q     <= SweepCoarse;
        index_q     <= '0;
        timer_q     <= '0;
        count_q     <= '0;
        coarse_h1_q <= '0;
        vref_q      <= vref_start_i;
      end else if (busy_q) begin
        timer_q <= step_end ? '0 : timer_q + 1'b1;
        if (timer_q >= 7'(SettleWords)) begin
          for (int unsigned i = 0; i < Slicers; i++) begin
            count_q[i] <= count_q[i] + 9'(slicer_errors_i[i]);
          end
        end
        if (step_end) begin
          count_q <= '0;
          index_q <= sweep_last ? '0 : index_q + 1'b1;
        end
        if (sweep_last) begin
          unique case (sweep_q)
            SweepCoarse: begin
              sweep_q  <= SweepVref;
              choose_q <= 1'b1;
            end
            SweepVref: begin
              sweep_q  <= SweepFine;
              choose_q <= 1'b1;
            end
            default: begin
              busy_q <= 1'b0;
              done_q <= 1'b1;
            end
          endcase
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

  // Plateau of the summed score in coarse h1 and Vref, of each slicer in fine h1
  plateau_tracker #(
    .ErrorBits (12),
    .IndexBits (5)
  ) total_plateau (
    .clk_i,
    .rst_ni,
    .clear_i  (sweep_clear),
    .sample_i (step_end && sweep_q != SweepFine),
    .index_i  (index_q),
    .errors_i (total_score),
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
      .sample_i (step_end && sweep_q == SweepFine),
      .index_i  (index_q),
      .errors_i (slicer_score[i]),
      .middle_o (fine_middle[i]),
      .lowest_o (fine_lowest[i])
    );

    logic signed [8:0] chosen;

    assign chosen     = {coarse_h1_q[7], coarse_h1_q} - 9'sd8 + 9'(fine_middle[i]);
    assign h1_o[i]    = (chosen > 9'sd127)  ? 8'h7f :
                        (chosen < -9'sd128) ? 8'h80 : chosen[7:0];
    assign clean_o[i] = (fine_lowest[i] == '0);
  end

  assign done_o               = done_q;
  assign vref_o               = vref_q;
  assign step_end_o           = step_end;
  assign step_sweep_o         = sweep_q;
  assign step_code_o          = (sweep_q == SweepVref) ? 9'(index_q) : trial_h1;
  assign step_errors_o        = total_score;
  assign step_slicer_errors_o = slicer_score;

endmodule
