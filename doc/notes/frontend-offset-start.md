# Front end: shared Vref kicked at the start of the offset deck

## 1. What was run

The offset deck at tt with one, three and sixteen seeds (schematic), started under uic from the DC point of rx_bias, rx_vref and one front end, with the sixteen CTLEs sharing one rx_vref and one rx_bias.

## 2. Failure

With sixteen seeds every CTLE output sat 50 to 100 mV below its level with both inputs at vref, and the first residual search found trips outside its 11 mV span. In a deck of three seeds vref rose from 0.510 to 0.590 V within 100 ps of the start and was still at 0.551 V 2.6 ns later. With one seed the kick was 15 mV.

## 3. Cause

The jump stayed when every named net of the copies, subcircuit nets included, was given its DC value by .ic (three seeds: vref from 0.510 to 0.590 V in 100 ps). The ideal capacitors take their .ic values under uic, which leaves the charge state of the kit's devices as the likely source. The 200 fF decap of rx_vref, fed through the resistor string and the tree, then takes nanoseconds to recover.

## 4. Fix

The decks start from an operating point again, with a .nodeset taken from a DC run of one front end without mismatch and the SR latches held set by .ic. The operating point of the calibration deck with three seeds then converged in 7 iterations, and vref stayed within 0.2 mV of its DC level through both decks. The operating point of the earlier decks had needed 1,200 to 1,800 iterations of gmin stepping with sixteen seeds.
