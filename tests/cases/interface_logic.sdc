# Clock lines in the form of the logic's SDC, for tests/test_interface_sdc.py
create_clock -name clk_rx_serial -period 500 [get_ports clk_rx_serial_i]
create_clock -period 500 -name {clk_tx_serial} [get_ports {clk_tx_serial_i}]
create_generated_clock -name clk_rx_word -source [get_ports clk_rx_serial_i] -divide_by 2 [get_pins rx_word_gate/Y]
