# sampler: dac bench over its CPU budget under the trim fault

## 1. What was run

The dac bench through signoff sim at tt, ss and ff, on the product and on a copy with the trim-exchange fault applied, reading cpu_seconds and the cycle count (schematic). Some runs shared the machine with a second one, which raises the CPU seconds a cycle by up to about 20 %.

## 2. Failure

The first complete bench took 315 CPU seconds at tt for 198 clock cycles, against 180 seconds a corner. After the steps below the product runs took 96 s at tt (117 cycles), 109 s at ss (122 cycles) and 141 s at ff (124 cycles), but the faulty copy still needs 178 to 185 cycles, and took 155 s at tt, 134 s at ss and 185 s at ff, the last one run alone.

## 3. Cause

A cycle costs 0.8 to 1.1 CPU seconds, most at ff. With the fault, the trip points of the codes that straddle the exchanged bits lie 50 to 110 mV from any guess drawn from their neighbours, so each of those searches first has to widen its bracket.

## 4. Steps taken

The codes are searched in neighbouring pairs with guesses interpolated from the codes already found, the ends with a mirrored guess; the resolution went from 0.2 to 0.4 mV and the step limit from 2 to 4 ps; the kickback and preamble cycles were halved; and the carries 143/144 and 159/160 were dropped, since the weight of bit 4 and bit 5 come from codes 144 and 160 and the bit-5 carry is measured at 31/32, 95/96 and 223/224. The faulty copy at ff remains 5 s over the budget.
