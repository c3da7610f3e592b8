# gisdq_logic: register read path through the block

## 1. What was run

The flow bench ran on the RTL of commit b90b23d in a git worktree (build/flow-new/build/n1, `signoff sim signoff/gisdq.toml flow --corner tt`, three threads, stock settings with -no_pin_access). The worst path was then read in an OpenROAD session on the run's 6_final.odb with its extracted 6_final.spef and the slow corner (routed layout).

## 2. Failure

Setup failed by 10.04 ps at the slow corner, in the path group rx_word_clk. Every other group and the fast corner passed, hold passed with 28.67 ps, and the router left no violation. The failing path is described in the table below, in ps.

| Item | Value |
|---|---|
| Start | input register_address_i[1], 200 ps after rx_word_clk |
| End | output register_read_data_o[0], 200 ps before the next rx_word_clk |
| Launch clock latency | 308.0 (propagated word clock) |
| Logic | input buffer, two buffers, then AND2, AO21, OR2, OA211, OA21 and OR4 of the read select |
| Arrival | 922.9 |
| Required | 912.9 (the word clock reaches the divider's gate at 112.9) |
| Slack | -10.04 |

## 3. Cause

The read data of register_block was selected from the address without a flop between them, so the path ran from an input port through the block to an output port inside one word period. Each port's budget counts from the clock port, and the launch side also carries the word clock's tree delay while the capture side carries only the divider's, so about 400 ps of the 1000 ps period was left for the buffers and the select.

## 4. Fix

Commit 8672a65 takes the read data from flops (rtl/register_block.sv), which breaks the path at the block's boundary. The same RTL as run 1 passed with 22.73 ps in build/flow-var/build/padvar, whose placement differs by the padding and the M2 adjustment, so the margin of the old path depended on placement. The final run (build/flow-final, section 4 of doc/flow.md) is on 8672a65.
