# lane: trip search read every decision as its raw voltage

## 1. What was run

The first trip search on the receiver front end (rx_top without retiming, demux and divider) at tt, no mismatch, with the eight codes stepped from ngspice's control language between stops of one transient (schematic).

## 2. Failure

Every slicer ended the search at code 0. The printed decisions were 1e-7 to 9e-6 instead of 0 or 1.

## 3. Cause

The decision was taken as `let decision = v(q)[last] > 0.35`. ngspice reads `>` in a control line as output redirection, so `let` stored the raw slicer output and wrote nothing else. A decision of a few microvolts is not 0, so no bit was ever cleared, and the replay of the search in Python read every decision as 0.

## 4. Fix

The comparison is written with `gt`, which ngspice evaluates to 1 or 0. With mismatch at seed 1 the eight first-cut slicers then tripped at codes 129 to 151 at tt.
