# gisdq_logic: hold of the receive gearbox and the reset synchronisers

With the word clock trees built, the receive word clock reaches its flops about 200 ps later than the serial clock reaches assembled_q. The timer checks the hold of word_q against the serial edge that coincides with a word clock rise, so it found -280.8 ps at receive_gearbox.word_o[6] at the fast corner. The hold repair after the tree inserted 200 buffers and stopped with RSZ-0064, unable to repair. The clear pins of rx_word_reset showed -149.7 ps of removal slack against the same late clock, and those of tx_word_reset -7.9 ps. These figures come from the CTS step of a run that was resumed from placement and later overwritten by build/flow, read back in an OpenROAD session on its 4_1_cts.odb.

Neither check is real. rx_gearbox changes assembled_q only on the serial edges where the word clock falls, because its phase_q and the divider's toggle leave reset on the same edge, so each value is held for half a word period after the word clock rises. The SDC now checks that hold against the following serial edge (set_multicycle_path -hold -start 1). Each reset synchroniser takes its clear asynchronously, and its second stage keeps its 0 through a release next to an edge, so the SDC removes the recovery and removal checks from the synchronisers' clear pins. In the same session the worst hold slack became 26.7 ps at the fast corner. build/flow, run with both exceptions from synthesis on, met hold after routing with 26.4 ps at the fast corner and 52.8 ps at the slow one, and its netlist holds no hold buffer.
