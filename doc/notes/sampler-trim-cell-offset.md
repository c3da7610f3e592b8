# sampler: weak cell pass gates bent the trim at code 128

## 1. What was run

The hand bench bisected the threshold of the unit-cell trim at codes 0, 127, 128, 129 and 255 (schematic, tt), with 12 aF a unit and 1-fin, 2-fin and 3-fin cell pass gates, and then with inp and inn (and q and qb) exchanged.

## 2. Failure

With 1-fin pass gates code 128 read +5 to +6 mV, and the step from 127 to 128 was larger than the average step. Exchanging the inputs flipped the sign of the offset, so it came from the slicer and not the bench.

## 3. Cause

At code 128 one node is kicked by the four bit-7 cells and the other by the small cells, whose capacitors are mostly pad. A plate with a large capacitor is dragged by its integration node through the pass gate, so its kick differs slightly in time from that of a padded plate, and the two sides no longer balance.

## 4. Fix

The cell pass gates have 2 fins. Through the track-and-hold the step from 127 to 128 is then 3.1 mV at tt and 3.5 mV at ss (dac_a and dac_b decks), inside the 4 mV limit but with little margin. A candidate with 3-fin gates and 10 aF a unit gave 2.3 mV for that step at tt and ss on the hand deck, but was not carried through the track-and-hold benches. A bow of about +4 mV at code 128 remains at every corner and is taken up by offset calibration with the rest of the raw offset.
