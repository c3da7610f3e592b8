# Lane run time with the default solver

A 100 ps slice of the whole-lane deck at tt took 300 s with ngspice's default
Sparse solver, about 0.66 s a time point for 13,000 circuit equations. With
`.options klu` the same slice took 17 s, and device evaluation (matrix load)
became 80 % of the time: about 26 ms a Newton iteration for roughly 2,200
BSIM-CMG instances. The lane deck therefore uses KLU, and its cost now scales
with the number of transistors and time points, which is what the block
designs are asked to keep down.

The lane then still needed 11 Newton iterations a time point, against 2 to 3
for each block run on its own. The kit cells' extracted netlists, with their
sub-femtofarad parasitic nodes, failed the default absolute tolerances
(vntol 1 uV, abstol 1 pA) again and again. With vntol of 10 uV and abstol of
100 pA a 300 ps slice of the lane took 26 s instead of 154 s, at 3.3
iterations a time point. Looser values (100 uV, 1 nA) gained nothing more.

Third, the preamble was shortened: reset release moved from 1.0 to 0.5 ns
and the lane from 224 to 200 UI, with the bias and Vref started at their DC
levels so that no settling time is wasted. The tt lane then took 1,095 CPU
seconds, 5.5 s a bit. The slicer's charge-kick trim, which took each slicer
from 103 to 143 transistors, raised it to 1,443 s, 7.2 s a bit (signoff sim
lane at tt, schematic). The goal of 1.5 s a bit stays open: it needs fewer
transistors in the slicers' trim drivers and in rx_demux, rx_retime and
tx_mux84, and stays in signoff/pending.
