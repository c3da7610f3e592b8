# Logic: transmit stream stage reading the buffer entries directly

## 1. What was run

tx_gearbox without read_word_q: the stream stage took the entry under the read pointer straight from entries_q on the serial edges where the transmit word clock falls. The flow's synthesis step and OpenSTA timed it on the slow NLDM libraries with the flow's SDC and ideal clocks (run build/logic-flow/synth1, 36 CPU seconds of synthesis).

## 2. Failure

Setup slack on tx_clk2 was -47.4 ps at later_q and stream_q.

## 3. Cause

The path starts at read_pointer_q on the transmit word clock and ends at the serial flops on the next serial edge, half a word period later. The pointer's fanout buffers, the eight-way entry select and the reset gate take 539 ps against 491 ps.

## 4. Fix

read_word_q is back: the read side registers the entry on the read clock (zero until the read starts), and the stream stage takes it half a word period later, a path with no select (128 ps at the tx_stream_o outputs in run build/logic-flow/synth4). The stream stage is held in the read domain's reset, so it starts on a known word. In the placed design with its clock tree that reset reached the 16 stream flops with 22.9 ps of slack, since the read clock arrives about 240 ps after the serial clock (run build/logic-flow/synth6, slow corner, placement wires); it now passes one serial flop, read_ready_q, first.
