# gisdq_logic: receive word clock left without a tree

clk_word_o carries the receive word clock out of the block, so the net of the gate behind rx_divider feeds both the port and 919 flops. In build/flow-dev/run2 the placement step's port buffering put a buffer between that net and the port, and clock_tree_synthesis then skipped the net with CTS-0105 (the net already has a clock buffer). It built three trees instead of four, and the 919 flops hung on one unbuffered net. The first setup repair after the tree reported -3801 ps at the clear pin of rx_serial_reset.stages_q[1], whose budget counts from the receive word clock.

The flow now buffers input ports only (BUFFER_PORTS_ARGS = -inputs). In build/flow the tree builder found all four clock nets and built a tree on each.
