# Path bench: no operating point with the kit flip-flops

The path bench (clk_buf, rx_retime, clk_div2 and rx_demux with eight DFFHQNx1_ASAP7_75t_R flip-flops on q0..q7) ran at tt and ss but stopped at ff with "Transient op failed, timestep too small". Taking blocks out one at a time showed that the flip-flops are the cause: a deck with one flip-flop, CLK at 0 and D at 0 has no operating point at tt either, and converges with CLK high. clk_div2 holds clk2 low during reset, so the bench always starts with CLK low.

The bench now starts from zero with uic, as the lane does, and runs with KLU. With uic the decision and reset nets glitch at the first time point, so every measure that locates an edge of d0 or rstb starts after 300 ps or more.

The clock sources for ck180 and ck270 were also changed to start high, so that the rx_retime latches see complementary clocks from the first time point. That alone did not fix the operating point.

The load bench (four rx_phase copies on the clk_buf outputs) lost its operating point too: at tt while rstb was tied high, which leaves the dynamic nodes of clk_div2 without a DC level, and at ff even with rstb low. It now holds rstb low for the first 300 ps and starts from zero with uic and KLU.
