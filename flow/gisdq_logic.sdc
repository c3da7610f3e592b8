# ==============================================================================
# gisdq_logic.sdc  clocks, derates and port timing of the logic
# ==============================================================================
# Times in ps and loads in fF, the units of the asap7 Liberty files.

# ------------------------------------------------------------------------------
# Serial clocks
# ------------------------------------------------------------------------------

create_clock -name rx_clk2 -period 500 [get_ports clk_rx_serial_i]
create_clock -name tx_clk2 -period 500 [get_ports clk_tx_serial_i]

# ------------------------------------------------------------------------------
# Word clocks
# ------------------------------------------------------------------------------

# Each word clock is put on the gate behind its divider's register, because
# one on the register's own output crashes the tree builder. The gate must
# not be an inverter, since the tree builder clones inverters in a clock
# path and deletes the one that carries the clock.
proc word_clock_gate { net } {
  set drivers [get_pins -quiet -of_objects $net -filter "direction == output"]
  if { [llength $drivers] != 1 } {
    error "word clock net [get_full_name $net] has [llength $drivers] drivers"
  }
  set gate [get_cells -of_objects $drivers]
  foreach register [all_registers -cells] {
    if { [get_full_name $register] eq [get_full_name $gate] } {
      error "word clock net [get_full_name $net] comes straight from a register"
    }
  }
  if { [string match INV* [get_property $gate ref_name]] } {
    error "word clock net [get_full_name $net] is driven by an inverter"
  }
  return $drivers
}

create_generated_clock -name rx_word_clk -source [get_ports clk_rx_serial_i] -divide_by 2 \
  [word_clock_gate [get_nets clk_word_o]]
create_generated_clock -name tx_word_clk -source [get_ports clk_tx_serial_i] -divide_by 2 \
  [word_clock_gate [get_nets clk_tx_word]]

# The transmit clocks have their own phase. Words cross into them through the
# elastic buffer of tx_gearbox, whose start flag and write pointer pass two
# flops in the transmit word domain, and whose entries are written two or
# more word clocks before they are read, so no path between the groups is
# timed.
set_clock_groups -asynchronous \
  -group [get_clocks {rx_clk2 rx_word_clk}] \
  -group [get_clocks {tx_clk2 tx_word_clk}]

# rx_gearbox changes assembled_q only on the serial edges where the receive
# word clock falls, so word_q takes it half a word period after each change.
# Its hold is therefore checked against the serial edge after the one that
# the timer assumes, which coincides with a word clock rise only in the timer.
set_multicycle_path -hold -start 1 \
  -from [get_cells {receive_gearbox.assembled_q*}] -to [get_cells {receive_gearbox.word_*}]

# Each reset synchroniser takes its clear asynchronously. A release next to a
# clock edge can leave the first stage metastable for that edge, while the
# second stage still takes the first stage's 0, so the clear pins carry no
# recovery or removal check.
set_false_path -to [get_pins {*_reset.stages_q*/RESETN}]

# ------------------------------------------------------------------------------
# Derates
# ------------------------------------------------------------------------------

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ------------------------------------------------------------------------------
# Drivers and loads
# ------------------------------------------------------------------------------

set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y [all_inputs]
set_load 2.0 [all_outputs]

# ------------------------------------------------------------------------------
# Streams at the transistor demux and serialiser
# ------------------------------------------------------------------------------

source $::env(INTERFACE_SDC_FILE)

# ------------------------------------------------------------------------------
# Word interface, register bus and reset
# ------------------------------------------------------------------------------

# The word interface and the register bus are flops on clk_word_o outside the
# block. A fifth of the word period is left to them and their wires.
set word_inputs [get_ports {tx_word_i[*] register_address_i[*] register_write_i \
                            register_write_data_i[*]}]
set word_outputs [get_ports {rx_word_o[*] register_read_data_o[*] trim_code_o[*] cal_o \
                             vref_code_o[*]}]

set_input_delay  200 -clock rx_word_clk $word_inputs
set_output_delay 200 -clock rx_word_clk $word_outputs

# rst_ni reaches only the clear pins of the serial reset synchronisers, which
# carry no check. It is given the word interface's budget all the same.
set_input_delay 200 -clock rx_word_clk [get_ports rst_ni]
