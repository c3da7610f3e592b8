# clk_div2: reset release close to a ck edge

The first clk_div2 retimed the release of rstb with one TSPC flop on ck. In the div bench at ff, with rstb released in 0.25 ps steps around a rising edge of CK0, the release 10.5 ps before the edge gave a first clk2 high phase of 244.7 ps instead of 249.9 ps, and its rising edge came 4 ps late. A TSPC stage has no positive feedback: a release inside its sampling window leaves the output stage at a mid level for the whole ck high phase, and then holds it through the ck low phase. reset stayed part way high while the precharge node of the divider charged, so the first toggle was weak. With a finer step the same mechanism could give a runt.

The fix adds a second TSPC flop. Its precharge stage is a static inverter for the whole ck low phase and amplifies a mid level from the first flop before the divider sees it. The release now takes one more CK0 cycle: the CK0 rising edge that captures rstb is followed by two more, and clk2 first rises after the second of them. An edge still captures a release that comes up to 5.6 ps (tt), 8.1 ps (ss) or 4.1 ps (ff) after its mid-rail crossing. Sweeping the release across that point in 0.1 ps steps at tt and ss and 0.01 ps steps at ff gave a full first clk2 high phase (249.2, 247.9 and 249.9 ps) on both sides.

The second flop's output floated at DC in reset (ck low, evaluate node precharged), and the div bench lost its operating point at tt. A 1-fin PMOS on rstb holds the first flop's output high in reset, and a 1-fin NMOS on that output holds the second flop's output low; both are off in normal running, so neither fights a clocked transition.
