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
lane at tt, schematic).

Fourth, the step limit. On the first 1.5 ns of the lane at tt (first-cut
slicer, no mismatch) a 1 ps limit took 1,698 time points and 5,480 Newton
iterations. At 2 ps it took 964 points and 3,574 iterations, and at 3 ps
717 points and 2,815 iterations, with the CTLE output within 2.0 mV and the
clock edges within 0.5 ps of the 1 ps run. A reltol of 2e-3 at 2 ps and a trtol
of 14 at 3 ps each saved only 2 % of the iterations and were dropped. The whole 200 UI lane at 3 ps
then took 6,201 points and 24,541 iterations against 14,409 and 47,436 at
1 ps, with every figure within 1.5 % (read eye 260.2 against 261.0 mV and
0.98 UI, write eye 56.8 against 57.6 mV, energies within 0.6 %). It cost
930 CPU seconds against 1,783 s for the 1 ps run on the same loaded machine,
4.7 against 8.9 s a bit. The lane and its search decks now run at 3 ps, except the lane at ff,
which stopped with a timestep too small at 2 and 3 ps and keeps 1 ps
(doc/notes/lane-fast-corner-step.md).
The trip-code deck found the same eight codes at 2 and 3 ps, but at 5 ps it
met singular matrices at an internal node of the slicer trim and made no
progress in two CPU minutes.

Fifth, the lane was cut from 200 to 184 UI, which leaves 144 read and 137
write bits compared after the pipeline fill.

With the slicer cut from 143 to 103 devices, mismatch at seed 1 and the
trained codes, the tt lane took 5,718 time points and 22,920 iterations
for 184 UI, 125 iterations a bit as before, and 786 CPU seconds, 4.3 s a
bit (signoff sim lane at tt, schematic, with four to six other runs on the
eight cores). CPU seconds on this machine vary by about 25 % with the load
of other runs, so the counts of time points and iterations are the figures
to compare. At the 24 ms an iteration that the first slice measured on a
lightly loaded machine, 125 iterations would come to 3.0 s a bit; the lane
was not run on an idle machine.

Sixth, the lane was cut from 184 to 178 UI, which leaves 136 read bits
compared at every corner and 131 write bits at tt and ff, 130 at ss, and
both searches decide from the second clock cycle on
(doc/notes/lane-search-cost.md). The table below gives the lane deck's
counts at each corner (build/lane-work/final-C, signoff sim lane, schematic,
mismatch at seed 1, the ff deck at 1 ps as in
doc/notes/lane-fast-corner-step.md).

| Corner | Time points | Iterations | Iterations a bit | Deck CPU s | CPU s a bit |
|---|---|---|---|---|---|
| tt | 5,469 | 22,081 | 124 | 611 | 3.43 |
| ss | 5,412 | 20,562 | 116 | 540 | 3.03 |
| ff | 12,858 | 44,794 | 252 | 1,160 | 6.52 |

Against the 184 UI runs (tt 5,651 and 22,824 in build/sheet-clone/build/lane-tt,
ff 13,285 and 46,300 in build/lane-work/lane-ff-base) the counts fell with the
length, 3.3 %. The CPU seconds came from a machine with four to six other
ngspice runs, where an iteration took 26 to 28 ms against 24 ms on a lightly
loaded machine. The whole lane, with the characterisation, the searches and
the training, took 801, 695 and 1,360 CPU s at tt, ss and ff, 47.6 CPU
minutes together against the 40 planned; a rerun of the same lane decks under
heavier load (build/lane-work/final2-C) took 859, 825 and 1,522 s.
