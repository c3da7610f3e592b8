# gisdq_logic: word clocks lost by the clock tree builder

The asap7 flip-flops have only an inverted output, so synthesis put an inverter behind each clock_divider register, and the first SDC created the word clocks (rx_word_clk, tx_word_clk) on those inverters. In the first flow run (build/flow-dev/run1) clock_tree_synthesis stopped with signal 11 in its characterisation. The CTS step first calls repair_clock_inverters, which clones every inverter of a clock path next to its loads and removes the original. A session on the same placement showed the inverter gone after that call, so the generated clock pointed at a deleted pin. With the generated clocks taken out of the placement's SDC, the same placement went through CTS.

clock_divider.sv now gates its toggle with its own reset (`toggle_q & rst_ni`). toggle_q is held low while the reset is asserted, so no edge of the word clock moves. Synthesis maps the gate to a NOR2 of the divider's and the reset synchroniser's inverted outputs, which the inverter repair leaves in place, and the SDC creates the word clocks on it. The SDC stops with an error if the word clock is ever driven straight from a register or from an inverter. After the change the logic bench passed its 16 cases with no failure and the reset test found no unknown output (build/flow-logic).
