// =============================================================================
// bringup_sequencer.sv  training order, time-out and status
// =============================================================================

module bringup_sequencer
  import gisdq_logic_pkg::*;
(
  input  logic               clk_i,
  input  logic               rst_ni,
  input  logic               enable_i,
  input  logic               start_i,
  input  logic               force_i,
  input  logic [15:0]        timeout_i,
  // Offset calibration
  output logic               calibration_start_o,
  input  logic               calibration_done_i,
  input  logic [Slicers-1:0] pinned_i,
  // h1 search
  output logic               search_start_o,
  input  logic               search_done_i,
  input  logic [Slicers-1:0] clean_i,
  // Final applied codes
  input  logic [Slicers-1:0] saturated_i,
  output logic               abort_o,
  output logic               cal_o,
  output logic               sweep_o,
  output logic               busy_o,
  output logic               done_o,
  output logic               fail_o,
  output logic               timeout_o,
  output logic [2:0]         failing_slicer_o,
  output logic [Slicers-1:0] clip_o,
  output logic               finished_o
);

  typedef enum logic [2:0] {
    StateIdle,
    StateCalibrate,
    StateSearch,
    StateApply,
    StateFinish,
    StateDone,
    StateFail
  } state_e;

  state_e             state_q;
  logic [15:0]        clocks_q;
  logic               timeout_q;
  logic [Slicers-1:0] clip_q;
  logic [2:0]         failing_q;
  logic               finished_q;

  logic busy;
  logic expired;

  assign busy    = (state_q == StateCalibrate) || (state_q == StateSearch) ||
                   (state_q == StateApply) || (state_q == StateFinish);
  assign expired = busy && (clocks_q >= timeout_i);

  // Lowest slicer of a set
  function automatic logic [2:0] lowest_slicer(input logic [Slicers-1:0] slicers);
    lowest_slicer = '0;
    for (int i = Slicers - 1; i >= 0; i--) begin
      if (slicers[i]) begin
        lowest_slicer = 3'(i);
      end
    end
  endfunction

  // Training length, cleared by each start and held at its end value. The
  // upper byte is incremented beside the lower one and chosen by its carry,
  // so that no select waits for a sixteen-bit carry chain.
  logic [8:0]  clocks_low;
  logic [7:0]  clocks_high;
  logic [15:0] clocks_next;

  assign clocks_low  = 9'(clocks_q[7:0]) + 1'b1;
  assign clocks_high = clocks_q[15:8] + 1'b1;
  assign clocks_next = {clocks_low[8] ? clocks_high : clocks_q[15:8], clocks_low[7:0]};

  always_ff @(posedge clk_i) begin
    if (enable_i && !busy && start_i && !force_i) begin
      clocks_q <= '0;
    end else if (busy && clocks_q != '1) begin
      clocks_q <= clocks_next;
    end
  end

  always_ff @(posedge clk_i) begin
    if (!rst_ni) begin
      state_q    <= StateIdle;
      timeout_q  <= 1'b0;
      clip_q     <= '0;
      failing_q  <= '0;
      finished_q <= 1'b0;
    end else begin
      finished_q <= 1'b0;
      if (!enable_i) begin
        state_q <= StateIdle;
      end else if (expired) begin
        // Every training state ends here once the time-out is reached
        state_q    <= StateFail;
        timeout_q  <= 1'b1;
        finished_q <= 1'b1;
      end else begin
        unique case (state_q)
          StateCalibrate: begin
            if (calibration_done_i) begin
              if (pinned_i != '0) begin
                // An offset beyond the trim pins the search at an end code
                clip_q     <= pinned_i;
                failing_q  <= lowest_slicer(pinned_i);
                state_q    <= StateFail;
                finished_q <= 1'b1;
              end else begin
                state_q <= StateSearch;
              end
            end
          end
          StateSearch: begin
            if (search_done_i) begin
              state_q <= StateApply;
            end
          end
          // The applied codes are registered, so their saturation flags
          // show the trained codes one clock after the sweep ends.
          StateApply: begin
            state_q <= StateFinish;
          end
          StateFinish: begin
            clip_q    <= saturated_i;
            failing_q <= lowest_slicer(saturated_i | ~clean_i);
            if ((saturated_i | ~clean_i) == '0) begin
              state_q <= StateDone;
            end else begin
              state_q <= StateFail;
            end
            finished_q <= 1'b1;
          end
          default: begin
            if (start_i && !force_i) begin
              state_q   <= StateCalibrate;
              timeout_q <= 1'b0;
              clip_q    <= '0;
              failing_q <= '0;
            end
          end
        endcase
      end
    end
  end

  assign calibration_start_o = enable_i && !force_i && start_i && !busy;
  assign search_start_o      = (state_q == StateCalibrate) && calibration_done_i &&
                               (pinned_i == '0) && !expired && enable_i;
  assign abort_o             = expired || !enable_i;
  assign cal_o               = (state_q == StateCalibrate);
  assign sweep_o             = (state_q == StateSearch);
  assign busy_o              = busy;
  assign done_o              = (state_q == StateDone);
  assign fail_o              = (state_q == StateFail);
  assign timeout_o           = timeout_q;
  assign failing_slicer_o    = failing_q;
  assign clip_o              = clip_q;
  assign finished_o          = finished_q;

endmodule
