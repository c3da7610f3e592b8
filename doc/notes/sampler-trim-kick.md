# sampler: kick trim with unequal plate drivers was not monotonic

## 1. What was run

Hand decks with one slicer on an ideal source found the threshold by bisection at codes 0, 127, 128, 129 and 255 (schematic, tt) for three versions of the charge-kick trim, with tails of 4, 6 and 12 fins.

## 2. Failure

With one clocked NAND a bit pulling its plate down, the threshold at code 128 was 15 to 18 mV below those at 127 and 129 for every tail size. With rising plates from NOR gates on an inverted clock, the whole range shrank to between ±13 and ±37 mV. With plates switched straight onto the slicer clock, codes 127, 128 and 129 came out in the wrong order.

## 3. Cause

The kick of a bit must have the same shape in time as every other kick, because the slicer weighs charge by when it arrives. The bit-7 plate (0.6 fF on a 2-fin driver) fell later than the small plates, and the 128 units of common-mode kick pulled both integration nodes into latch engagement while the plates were still moving. The NOR stacks were so slow that the plates rose after the integration nodes had already fallen.

## 4. Fix

Every trim capacitor now sits in a cell with the same plate load (32 units including a pad), with bits 6 and 7 built from two and four whole cells. Each plate is switched between a rising and a falling internal clock, so a code moves one node up and the other down by the same charge and the common-mode kick is nil at every code.
