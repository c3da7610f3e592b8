# Model: trip search on the low trim bits

The first trim characterisation bisected the trip point of every single-bit code 128 + 2^b to 0.2 mV (one T/H and slicer on the 143-device slicer, tt, schematic, 2 ps step limit). Bits 0, 1 and 2 came out at +1.96, -1.71 and +1.54 mV, against about 1.9, 3.8 and 7.5 mV scaled from bit 7 (240 mV), so bit 1 would have lowered the threshold. The run took 104 decisions and 87 CPU seconds.

The cause was not isolated. Each decision starts from an operating point with the set-reset latch balanced, and a decision within a fraction of a millivolt of the trip point is still resolving late in the run, so the search had no margin at that resolution.

The low bits are now measured together as one code (128 + 31 for bits 0 to 4) and shared in binary ratio, as their capacitors are drawn, and bits 5 to 7, code 0 and code 255 are measured alone. Bisection stops at 2 mV about code 128 and 4 mV elsewhere, which kept the search near 30 decisions of rx_phase. Predicted brackets brought it to 20 at tt, ss and ff at the same resolution (doc/notes/model-characterisation-cost.md).
