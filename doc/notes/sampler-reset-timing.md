# sampler: hold reset fired before the slicer had decided

## 1. What was run

A deck drove one rx_phase from a 200 ohm source at a 0.45 V common mode, with clk_buf clocks, a kit inverter on sel and a neighbour mux and kit inverter on d. It found the threshold of d by bisection and then measured, at 5 mV above it, the times from the CK0 falling edge to the slicer clock, q, d, the hold reset and the mux latch closing (schematic, tt, ss, ff).

## 2. Failure

With seven inverters in the reset delay, the reset rose 58.9 ps after the CK0 edge at tt, while q of the 5 mV decision rose at 60.5 ps.

## 3. Cause

The set-reset latch keeps q and qb complementary through precharge, so completion cannot be seen at the slicer ports and the reset has to be timed. The seven-stage chain gave 46 ps after the slicer clock, which is less than a 5 mV decision at tt (48 ps).

## 4. Fix

The chain has nine inverters. The same deck then gave the reset at 70.9 ps (tt), 100.7 ps (ss) and 53.4 ps (ff) after the CK0 edge, against q at 60.5, 77.4 and 48.0 ps, and the reset ends within 7 ps after clk rises. A second deck shorted the hold pair at a fixed delay after the slicer clock edge while bisecting a slicer at code 192 (tt). The threshold moved by 1.5 mV with the short at 20 ps and by 0.2 mV at 30 ps, against none without a short. The reset comes 58 ps (tt) or more after the slicer clock edge, so it does not change a decision whose integration has ended. The same check at ss and ff was not run.
