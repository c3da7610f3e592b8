# Transmit bench: no operating point with kit launch flops

## 1. What was run

A PRBS7 write bench at tt (a design deck, not committed): tx_top with eight DFFHQNx1_ASAP7_75t_R launch flops on clk2, each followed by BUFx2_ASAP7_75t_R, the pad into a 50 ohm line and the DRAM input.

## 2. Failure

The transient stopped before its first step. Gmin stepping and source stepping both failed after about seven minutes. The operating points of tx_mux84, tx_ser41, tx_sst, clk_div2 and tx_top alone converged, and a deck with a single kit flop, a static clock and one buffer failed in the same way.

## 3. Cause

With a static clock the latch loops of the kit flop netlist give the stepping methods no DC solution that they can reach.

## 4. Fix

The write benches start the transient with `uic`. The clock sources are written so that the phases already agree at time zero (ck0 and ck90 start low, ck180 and ck270 high), and every flop settles during reset, long before the first clk2 edge.
