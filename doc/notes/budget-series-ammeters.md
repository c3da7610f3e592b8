# budget: energy deck slowed by ammeters in series with the supplies

## 1. What was run

The energy bench at tt, ss and ff (signoff sim energy, schematic): the lane's read and write deck, 96 UI, with each block instance of rx_top, rx_phase and tx_top fed through its own 0 V source in series from its parent's supply net, 40 sources in all, at the lane's solver options (KLU, vntol 10 uV, abstol 100 pA). Each diagnosis below ran the same deck cut short, at tt with the lane's mismatch draw, by hand in ngspice.

## 2. Failure

None of the three finished. Without mismatch, tt, ss and ff ran 16 CPU minutes each and were stopped. With the lane's mismatch and abstol raised to 10 nA, tt ran into the bench's 30-minute limit, ss was stopped after 27 CPU minutes, and ff stopped at 1.83 ns after 552 CPU seconds with a time step too small at ck0. The lane's own deck takes 782 CPU seconds for its 184 UI at tt (build/wireload/0.15e-15/lane-tt).

## 3. Cause

The series sources, not the tolerances, slowed the deck. The first 3 ns took 217 CPU seconds and 5,834 iterations with the levels as they are, and more than 11 CPU minutes, unfinished, with the series sources at abstol 10 nA. In the first nanosecond alone the series sources cost 2,182 to 2,385 iterations at any abstol from 10 nA to 100 uA, against 1,871 without them, so the cost grows as the deck runs rather than being set by the branch-current tolerance. A 0 V source between two nets adds a matrix row with no diagonal term; the lane's supply pins, which tie a net to ground, do not slow it.

## 4. Fix

Each block's net is tied to ground by its own source at the parameter of its parent's supply ({vdd}, or {vddq} for vddq and vterm), as the lane's pins are, and the lane's options are kept. This equals a 0 V source from the parent only while the parent is an ideal source at that parameter, so the bench stops unless every supply pin of the lane deck is one. The block currents then leave the parent pins, which carry only the static code and Vref lines, and the budget holds that remainder within 1 % of the block sum. The first 3 ns took 215 CPU seconds and 5,818 iterations (at 10 nA), and the first nanosecond 1,910 iterations at the lane's 100 pA, against 1,871 without the sources.
