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
  output logic [Slicers-1:0]      clean_o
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

  // Coarse h1 code of a coarse step, -128 + 8 * index
  function automatic logic signed [8:0] coarse_code(input logic [4:0] index);
    return {~index[4], ~index[4], index[3:0], 3'b000};
  endfunction

  // Fine h1 code, coarse_code(coarse) - 8 + middle limited to the signed
  // range. With v = 8 * coarse + middle, from 0 to 264, the code is v - 136,
  // or v + 120 in eight bits, so only the upper five bits take an adder.
  function automatic logic [7:0] fine_code(input logic [4:0] coarse, input logic [4:0] middle);
    logic [5:0] upper;
    upper = 6'(coarse) + 6'(middle[4:3]);
    if (upper >= 6'd33) begin
      return 8'h7f;
    end else if (upper == '0) begin
      return 8'h80;
    end
    return {5'(upper + 6'd15), middle[2:0]};
  endfunction

  // Control
  logic busy_q;
  logic done_q;
  logic pending_q;
  logic choose_q;

  // Sweep state, set by each start
  sweep_e                  sweep_q;
  logic [4:0]              index_q;
  logic [6:0]              timer_q;
  logic [Slicers-1:0][8:0] count_q;
  logic [4:0]              coarse_index_q;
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

  logic step_end;
  logic sweep_last;

  assign step_end   = busy_q && (timer_q == 7'(StepWords - 1));
  assign sweep_last = step_end && (index_q == last_index);

  // Scores of the step that ended. On step_end count_q takes the step's last
  // word, or AllErrors for a skipped slicer, and then holds each slicer's
  // score until the next step starts counting. The fine trackers take the
  // scores on the next clock. Over the next Slicers clocks count_q rotates
  // once around the slicers, total_q adds the score at slicer 0 each clock,
  // and the shared tracker takes the total on the clock after. This needs
  // SettleWords >= Slicers, so that the rotation ends before counting.
  sweep_e      record_sweep_q;
  logic [4:0]  record_index_q;
  logic        record_last_q;
  logic [11:0] total_q;
  logic        fine_sample;
  logic        total_sample;
  logic        search_end;

  assign fine_sample  = pending_q && (record_sweep_q == SweepFine);
  assign total_sample = pending_q && (record_sweep_q != SweepFine) && (timer_q == 7'(Slicers));
  assign search_end   = fine_sample && record_last_q;

  logic [4:0]              total_middle;
  logic [Slicers-1:0][4:0] fine_middle;
  logic [Slicers-1:0]      fine_clean;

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
        trial_h1 = coarse_code(total_middle);
      end
      if (choose_q && sweep_q == SweepFine) begin
        trial_h1 = coarse_code(coarse_index_q) - 9'sd8;
      end
    end
  end

  // The choice of a sweep is taken on the clock after the shared tracker has
  // taken its last step. The next sweep's first step restarts its timer
  // then, so that its codes settle as long as any other step's.
  always_ff @(posedge clk_i) begin
    if (!rst_ni || abort_i) begin
      busy_q    <= 1'b0;
      done_q    <= 1'b0;
      pending_q <= 1'b0;
      choose_q  <= 1'b0;
    end else begin
      done_q   <= search_end;
      choose_q <= total_sample && record_last_q;
      if (start_i) begin
        busy_q    <= 1'b1;
        pending_q <= 1'b0;
      end else begin
        if (step_end) begin
          pending_q <= 1'b1;
        end else if (fine_sample || total_sample) begin
          pending_q <= 1'b0;
        end
        if (sweep_last && sweep_q == SweepFine) begin
          busy_q <= 1'b0;
        end
      end
    end
  end

  always_ff @(posedge clk_i) begin
    trial_h1_q     <= trial_h1;
    out_of_range_q <= (trial_h1[8] != trial_h1[7]);
    if (start_i && !abort_i) begin
      sweep_q <= SweepCoarse;
      index_q <= '0;
      timer_q <= '0;
      count_q <= '0;
      vref_q  <= vref_start_i;
    end else if (busy_q && !abort_i) begin
      timer_q <= (step_end || choose_q) ? '0 : timer_q + 1'b1;

      // Count after the codes have settled
      for (int unsigned i = 0; i < Slicers; i++) begin
        if (step_end && (saturated_i[i] || out_of_range_q)) begin
          count_q[i] <= AllErrors;
        end else if (timer_q == 7'(SettleWords)) begin
          count_q[i] <= 9'(slicer_errors_i[i]);
        end else if (timer_q > 7'(SettleWords)) begin
          count_q[i] <= count_q[i] + 9'(slicer_errors_i[i]);
        end else if (pending_q) begin
          count_q[i] <= count_q[(i + 1) % Slicers];
        end
      end

      if (step_end) begin
        index_q <= sweep_last ? '0 : index_q + 1'b1;
      end
      if (sweep_last && sweep_q == SweepCoarse) begin
        sweep_q <= SweepVref;
      end
      if (sweep_last && sweep_q == SweepVref) begin
        sweep_q <= SweepFine;
      end
      if (choose_q && sweep_q == SweepVref) begin
        coarse_index_q <= total_middle;
      end
      if (choose_q && sweep_q == SweepFine) begin
        vref_q <= total_middle;
      end
    end

    if (step_end) begin
      record_sweep_q <= sweep_q;
      record_index_q <= index_q;
      record_last_q  <= sweep_last;
    end
    if (step_end) begin
      total_q <= '0;
    end else if (pending_q && timer_q < 7'(Slicers)) begin
      total_q <= total_q + 12'(count_q[0]);
    end
  end

  // Plateau of the summed score in coarse h1 and Vref, of each slicer in
  // fine h1. The fine sweep follows the others, so slicer 0's tracker also
  // takes the summed score.
  for (genvar i = 0; i < Slicers; i++) begin : gen_fine
    if (i == 0) begin : gen_shared
      logic [11:0] lowest_shared;

      plateau_tracker #(
        .ErrorBits  (12),
        .IndexBits  (5),
        .LengthBits (6)
      ) plateau (
        .clk_i,
        .clear_i  (start_i || choose_q),
        .sample_i (fine_sample || total_sample),
        .index_i  (record_index_q),
        .errors_i ((record_sweep_q == SweepFine) ? 12'(count_q[i]) : total_q),
        .middle_o (fine_middle[i]),
        .lowest_o (lowest_shared)
      );

      assign fine_clean[i] = (lowest_shared == '0);
    end else begin : gen_own
      logic [8:0] lowest;

      plateau_tracker #(
        .ErrorBits  (9),
        .IndexBits  (5),
        .LengthBits (5)
      ) plateau (
        .clk_i,
        .clear_i  (start_i),
        .sample_i (fine_sample),
        .index_i  (record_index_q),
        .errors_i (count_q[i]),
        .middle_o (fine_middle[i]),
        .lowest_o (lowest)
      );

      assign fine_clean[i] = (lowest == '0);
    end

    assign h1_o[i] = fine_code(coarse_index_q, fine_middle[i]);
  end

  assign total_middle = fine_middle[0];
  assign clean_o      = fine_clean;
  assign done_o       = done_q;
  assign vref_o       = vref_q;

endmodule
