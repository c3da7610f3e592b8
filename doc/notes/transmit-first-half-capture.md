# tx_mux84: setup of the first half-word

## 1. What was run

A PRBS7 write bench at tt (a design deck, not committed) on the first cut of tx_mux84, which captured t0..t3 on the rising edge of clk2_late (clk2 retimed on ck180) and t4..t7 on its falling edge.

## 2. Failure

All 144 bits arrived in order, but the last edge of t0 came only 46.8 ps before the rising edge of clk2_late. The RTL launch flops and their buffers took 67 ps from clk2 to t.

## 3. Cause

clk2_late rises about 115 ps after clk2, while the launch delay grows to 97 ps at ss (measured later in the same bench). That leaves about 20 ps at the slow corner, before the setup time of the flop itself.

## 4. Fix

t0..t3 are now captured on the falling edge of clk2 and t4..t7 on the rising edge, the same edge that launches the next word. The second group takes the word launched one edge before, with a hold margin equal to the launch delay (51 ps at ff). clk2_late now only selects streams 2 and 3. In the same bench, setup of t0..t3 is 178 ps at tt, 147 ps at ss and 196 ps at ff (schematic), and every bit still arrives in order.
