# lane: cost of the characterisation and the two searches

## 1. What was run

The lane at ff with a 1 ps limit on its deck (build/lane-work/lane-ff-base) and at tt (build/sheet-clone/build/lane-tt), and after the change below at tt and ff (build/lane-work/final-tt, final-ff), all with signoff sim lane, schematic, mismatch at seed 1. The characterisation is benches/model_parameters.py, which the model bench shares; the trip and threshold searches are the front-end decks of benches/lane.py at a 3 ps limit.

## 2. Cost before the change

Each part of the lane besides its deck is priced below at ff, from the decks' own counts and the CPU seconds that the bench printed, with two other ngspice runs on the machine.

| Part | Deck | Time points | Iterations | CPU s |
|---|---|---|---|---|
| characterisation, levels | two operating points | | | 3.3 |
| characterisation, pulse response | 8.1 ns PRBS7 at 3 ps | 3,057 | | 13.3 |
| characterisation, reconnect dip | 0.29 ns at 0.5 ps | 614 | | 2.8 |
| characterisation, trim transfer | 30 decisions of 0.2 ns | | | 24.5 |
| trip search | 2.78 ns, 8 steps | 1,335 | 5,421 | 56.7 |
| threshold search | 3.28 ns, 10 steps | 1,523 | 6,156 | 62.9 |

The trim transfer and the pulse response are most of the characterisation. The trip search needs its eight successive-approximation steps, one a clock cycle, and the threshold search needs its ten steps: its widest bracket at ff was 4.9 mV after eight steps and 2.6 mV after ten. Both decks spent their first two clock cycles, 0.59 ns and a fifth of their time points, before the first decision. Their CTLE output, started at its DC bias, settled within 1 mV of its mean by 0.2 ns.

## 3. Change

Both searches now take their first decision in the second clock cycle (SEARCH_START 0.25 ns); their first steps are their coarsest, 128 codes and a 50 mV bracket. The table below gives the counts of the two decks before and after (build/lane-work/final-C).

| Deck | Corner | Time points | Iterations |
|---|---|---|---|
| trip | tt | 1,333 to 1,229 | 5,172 to 4,756 |
| trip | ff | 1,335 to 1,231 | 5,421 to 4,991 |
| threshold | tt | 1,521 to 1,417 | 5,889 to 5,475 |
| threshold | ff | 1,523 to 1,419 | 6,156 to 5,726 |

The trip codes are the same: 100, 117, 117, 112, 120, 130, 111, 111 at tt and 99, 117, 117, 111, 120, 130, 111, 111 at ff. The widest threshold bracket is 1.4 mV at tt and 2.6 mV at ff, as before. At ss it is 4.8 mV with either start (build/lane-work/final-ss and final2-ss, the latter with the first decision in the third cycle): the sp slicer of phase 0 had its last three samples at -23.9, -19.1 and -27.4 mV at the CTLE output, scattered by their neighbours' levels as doc/notes/lane-threshold-search.md describes, and its bracket closed no further.

The characterisation was left as it is, since its file belongs to the model bench. Its trim transfer, 30 decisions of 0.2 ns each, and its 8.1 ns pulse response are where a cut would pay.
