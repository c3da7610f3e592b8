// =============================================================================
// trim_codes.sv  applied slicer codes from offset and h1
// =============================================================================

module trim_codes
  import gisdq_logic_pkg::*;
(
  input  logic                    sweep_i,
  input  logic [Slicers-1:0][7:0] offset_i,
  input  logic [Slicers-1:0][7:0] h1_i,
  output logic [Slicers-1:0][7:0] code_o,
  output logic [Slicers-1:0]      saturated_o
);

  // sp slicers (even index) take OFFSET + H1, sn slicers OFFSET - H1. A code
  // at 0 or 255 counts as saturated. During a sweep a saturated slicer keeps
  // its offset code; otherwise the code is held at the end it reached.
  for (genvar i = 0; i < Slicers; i++) begin : gen_slicer
    logic signed [9:0] h1;
    logic signed [9:0] sum;

    assign h1  = {{2{h1_i[i][7]}}, h1_i[i]};
    assign sum = {2'b00, offset_i[i]} + (((i % 2) == 0) ? h1 : -h1);

    assign saturated_o[i] = (sum <= 10'sd0) || (sum >= 10'sd255);
    assign code_o[i]      = !saturated_o[i] ? sum[7:0] :
                            sweep_i         ? offset_i[i] :
                            (sum <= 10'sd0) ? 8'd0 : 8'd255;
  end

endmodule
