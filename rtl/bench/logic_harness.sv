// =============================================================================
// logic_harness.sv  logic top closed around the DPI receiver model
// =============================================================================

module logic_harness
  import gisdq_logic_pkg::*;
(
  input  logic                    clk_rx_serial_i,
  input  logic                    clk_tx_serial_i,
  input  logic                    rst_ni,
  input  logic [4:0]              register_address_i,
  input  logic                    register_write_i,
  input  logic [15:0]             register_write_data_i,
  output logic [15:0]             register_read_data_o,
  input  logic [15:0]             tx_word_i,
  output logic                    clk_word_o,
  output logic [7:0]              tx_stream_o,
  output logic [Slicers-1:0][7:0] trim_code_o,
  output logic                    cal_o,
  output logic [4:0]              vref_code_o,
  // Sweep steps and training length, read from inside the logic
  output logic                    step_end_o,
  output logic [1:0]              step_sweep_o,
  output logic [8:0]              step_code_o,
  output logic [11:0]             step_errors_o,
  output logic [Slicers-1:0][8:0] step_slicer_errors_o,
  output logic [15:0]             training_clocks_o,
  // Transmit elastic buffer pointers
  output logic [2:0]              tx_write_pointer_o,
  output logic [2:0]              tx_read_pointer_o,
  output logic                    tx_read_running_o
);

  import "DPI-C" function byte unsigned model_receive(input bit cal,
                                                     input byte unsigned vref_code,
                                                     input longint unsigned codes);

  logic [7:0] rx_stream_q;

  // Decisions change after clk2 falls and are taken on its next rising edge
  always_ff @(negedge clk_rx_serial_i) begin
    rx_stream_q <= model_receive(cal_o, {3'b000, vref_code_o}, trim_code_o);
  end

  gisdq_logic dut (
    .clk_rx_serial_i,
    .clk_tx_serial_i,
    .rst_ni,
    .rx_stream_i           (rx_stream_q),
    .tx_stream_o,
    .trim_code_o,
    .cal_o,
    .vref_code_o,
    .clk_word_o,
    .rx_word_o             (),
    .tx_word_i,
    .register_address_i,
    .register_write_i,
    .register_write_data_i,
    .register_read_data_o
  );

  // Record of each sweep step, taken on the clock after its end, while the
  // slicer scores hold
  logic       step_ended_q;
  logic [1:0] step_sweep_q;
  logic [8:0] step_code_q;

  always_ff @(posedge clk_word_o) begin
    step_ended_q <= dut.search.step_end;
    if (dut.search.step_end) begin
      step_sweep_q <= dut.search.sweep_q;
      step_code_q  <= (dut.search.sweep_q == SweepVref) ? 9'(dut.search.index_q) :
                                                          dut.search.trial_h1_q;
    end
  end

  always_comb begin
    step_errors_o = '0;
    for (int unsigned i = 0; i < Slicers; i++) begin
      step_errors_o = step_errors_o + 12'(dut.search.count_q[i]);
    end
  end

  assign step_end_o           = step_ended_q;
  assign step_sweep_o         = step_sweep_q;
  assign step_code_o          = step_code_q;
  assign step_slicer_errors_o = dut.search.count_q;
  assign training_clocks_o    = dut.sequencer.clocks_q;
  assign tx_write_pointer_o   = dut.transmit_gearbox.write_pointer;
  assign tx_read_pointer_o    = dut.transmit_gearbox.read_pointer_q;
  assign tx_read_running_o    = dut.transmit_gearbox.read_running_q;

endmodule
