###############################################################################
# Created by write_sdc
###############################################################################
current_design gisdq_logic
###############################################################################
# Timing Constraints
###############################################################################
create_clock -name rx_clk2 -period 500.0000 [get_ports {clk_rx_serial_i}]
set_propagated_clock [get_clocks {rx_clk2}]
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
