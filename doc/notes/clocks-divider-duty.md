# clk_div2: clk2 duty cycle and complement skew

In the div bench (sixteen dividers released at different CK0 phases, 5 fF on clk2 and clk2b) the first cut gave clk2 high for 243.5 ps and low for 256.5 ps at tt, and 239.7/260.3 ps at ss. The rising edge of the TSPC output needs the evaluate node to fall first and then a PMOS pair to pull up, while the falling edge is a single NMOS pair, so clk2 rose 6.5 ps later after a CK0 edge than it fell.

Widening the output-stage PMOS pair from 4 to 6 fins evened the two paths. Dropping the NMOS pair to 2 fins at the same time overshot the other way (clk2 fell 6 ps late), so the NMOS pair stayed at 3 fins. The result is 248/252 ps at tt and 246/254 ps at ss.

clk2b was generated through a 2/3-fin pass gate and led clk2 by 2.5-3.6 ps. A 1/2-fin pass gate adds enough delay to bring the two within 2 ps at every corner with equal loads.

In the path bench, where clk2 also carries the clock pins of eight DFFHQNx1_ASAP7_75t_R flip-flops and clk2b only the demux, clk2b then led clk2 by 4-5 ps at tt. Shrinking the clk2b driver made it worse, since a smaller inverter also unloads the pass gate in front of it. Widening the true path instead (state_bar inverter 3/4 fins, clk2 driver 12/15 fins, clk2b driver kept at 8/10) brought the skew to within 2.7 ps at every corner with that load.
