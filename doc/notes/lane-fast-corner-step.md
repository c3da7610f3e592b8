# lane: timestep too small at the fast corner

## 1. What was run

The whole lane at ff with the 3 ps step limit that tt and ss run at, with mismatch at seed 1 and the trained codes (signoff sim lane at ff, schematic, the slicer with 103 devices).

## 2. Failure

ngspice stopped at 6.12 ns with "Timestep too small ... trouble with node ck0" and exited 0. The bench caught it in the log. The same deck stopped at 1.73 ns with a 2 ps limit, at 2.05 ns at 3 ps with no mismatch, and at 0.23 ns with method=gear at 3 ps. itl4 = 50 changed nothing, a chgtol of 1e-13 failed at the same 2.05 ns, and xmu = 0.4 failed at 0.11 ns. With the first-cut slicer put back into the netlist the gear run stopped at the same 0.23 ns, and with a 1 ps limit it ran through its 0.5 ns.

## 3. Cause

The failure depends on the step limit on the fast models, not on the mismatch or the slicer, and the kit notes warn that ASAP7 transients may need 1 ps or less. ck0 is driven through the clock source's 50 ohm into the gates of the two clk_buf inputs of the slice. The cause inside ngspice was not found.

## 4. Fix

The lane and the window bench, whose decks hold the clock buffers with the demux and kit flip-flops, keep a 1 ps limit at ff and use 3 ps at tt and ss. The trip and threshold searches ran through at 3 ps at ff and keep it. The ff lane then ran through, with 13,270 time points and 46,140 iterations for 184 UI against 5,718 and 22,920 at tt, and cost 1,575 CPU seconds, 8.6 s a bit (signoff sim lane at ff, schematic).
