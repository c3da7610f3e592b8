# clk_buf: first cut too slow into 20 fF

The first clk_buf was an inverter pair of 4/5 fins driving 16/20 fins. In the buf bench (four copies, 50 ohm sources with 15 ps edges, 20 fF on each output) it gave 16 ps 20-80 % edges and 23-24 ps delay at tt, against a 15 ps edge target at 15-25 fF.

The gate capacitance of an ASAP7 fin is small, about 0.05 fF, so the output stage can be made wide without loading the 50 ohm source much. The fix was 8/11 fins into 32/40 fins: 9 ps edges into 20 fF and 10.8 ps into 25 fF at tt, with 1.1 fF at the input. The 11-fin PMOS of the first stage sets equal rise and fall delay at tt, which keeps CK_(k+2) within 0.2 ps of the inverse of CK_k.
