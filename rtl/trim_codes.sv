// =============================================================================
// trim_codes.sv  applied slicer codes from offset and h1
// =============================================================================

module trim_codes
  import gisdq_logic_pkg::*;
(
  input  logic                    clk_i,
  input  logic                    rst_ni,
  input  logic                    sweep_i,
  input  logic [Slicers-1:0][7:0] offset_i,
  input  logic [Slicers-1:0][7:0] h1_i,
  output logic [Slicers-1:0][7:0] code_o,
  output logic [Slicers-1:0]      saturated_o
);

  // sp slicers (even index) take OFFSET + H1, sn slicers OFFSET - H1. A code
  // at 0 or 255 counts as saturated. During a sweep a saturated slicer keeps
  // its offset code; otherwise the code is held at the end it reached.
  // The sum is registered and saturated behind the register, so that the
  // ten-bit adder has the word clock to itself, and the codes are registered
  // again, so that they leave the logic from flops. Flags therefore follow
  // their inputs one word clock later, and codes two.
  logic                    sweep_q;
  logic [Slicers-1:0][9:0] sum;
  logic [Slicers-1:0][9:0] sum_q;
  logic [Slicers-1:0][7:0] code;
  logic [Slicers-1:0][7:0] code_q;

  for (genvar i = 0; i < Slicers; i++) begin : gen_sum
    logic [9:0] h1;

    assign h1 = {{2{h1_i[i][7]}}, h1_i[i]};

    if ((i % 2) == 0) begin : gen_sp
      assign sum[i] = {2'b00, offset_i[i]} + h1;
    end else begin : gen_sn
      assign sum[i] = {2'b00, offset_i[i]} - h1;
    end
  end

  always_ff @(posedge clk_i) begin
    if (!rst_ni) begin
      sweep_q <= 1'b0;
      sum_q   <= {Slicers{10'(OffsetReset)}};
    end else begin
      sweep_q <= sweep_i;
      sum_q   <= sum;
    end
  end

  // Saturation from the sign, zero and all-ones bits, without a comparator
  for (genvar i = 0; i < Slicers; i++) begin : gen_slicer
    logic below;
    logic above;

    assign below = sum_q[i][9] || (sum_q[i] == '0);
    assign above = !sum_q[i][9] && (sum_q[i][8] || (&sum_q[i][7:0]));

    assign saturated_o[i] = below || above;
    assign code[i]        = !(below || above) ? sum_q[i][7:0] :
                            sweep_q           ? offset_i[i] :
                            below             ? 8'd0 : 8'd255;
  end

  always_ff @(posedge clk_i) begin
    if (!rst_ni) begin
      code_q <= {Slicers{OffsetReset}};
    end else begin
      code_q <= code;
    end
  end

  assign code_o = code_q;

endmodule
