# sampler: dac bench over its CPU budget under the trim fault

## 1. What was run

The dac bench through signoff sim at tt, ss and ff, on the product and on a copy with the trim-exchange fault applied, reading cpu_seconds and the cycle count (schematic). Some runs shared the machine with a second one, which raises the CPU seconds a cycle by up to about 20 %.

## 2. Failure

The first complete bench took 315 CPU seconds at tt for 198 clock cycles, against 180 seconds a corner. After the steps below the product runs took 96 s at tt (117 cycles), 109 s at ss (122 cycles) and 141 s at ff (124 cycles), but the faulty copy still needs 178 to 185 cycles, and took 155 s at tt, 134 s at ss and 185 s at ff, the last one run alone.

## 3. Cause

A cycle costs 0.8 to 1.1 CPU seconds, most at ff. With the fault, the trip points of the codes that straddle the exchanged bits lie 50 to 110 mV from any guess drawn from their neighbours, so each of those searches first has to widen its bracket.

## 4. Steps taken

The codes are searched in neighbouring pairs with guesses interpolated from the codes already found, the ends with a mirrored guess; the resolution went from 0.2 to 0.4 mV and the step limit from 2 to 4 ps; the kickback and preamble cycles were halved; and the carries 143/144 and 159/160 were dropped, since the weight of bit 4 and bit 5 come from codes 144 and 160 and the bit-5 carry is measured at 31/32, 95/96 and 223/224. The faulty copy at ff remains 5 s over the budget.

## 5. Early stop under the fault, and two cycles less

The bench now ends its session after the search in which the decisions, not the midpoints, put a step below the minimum of the row dac_monotonic, read from signoff/gisdq.limits.toml: a level at which the upper code decided 1 lies below one at which the lower code decided 0. It then prints the figures that later cycles cannot change (step_min_mv as the smallest step measured so far, the measured steps, the ranges and mean step, weight 7, the trip point of code 128 and the decision times already run), says on stderr why it stopped and exits 0. A missing row or a bound that is not a number fails the bench. With the fault, the step from 127 to 128 fails on the third pair, so the searches of the eight pairs after it and the kickback cycles are skipped. The preamble cycle and the settle cycle at the end were also dropped: at tt, ss and ff every figure of the product stayed as in the CI run (build/dac-work/exp-both-CORNER; exp-settle-tt with the settle cycle alone).

The runs went through signoff sim at each corner (schematic): the product from the project's tree, the fault from a git worktree with tests/faults/slicer_trim_exchange.patch applied. The table below gives cycles and CPU seconds. Before is the CI run in build/signoff/gisdq (fault runs under faults/slicer_trim_exchange), with a rerun of the unchanged bench at tt on this machine in brackets (build/dac-work/before-tt, before-fault-tt). After is the bench with both changes (build/dac-work/final-CORNER, fault2-CORNER); the early stop alone gave 131, 128 and 134 cycles on the product and 58, 56 and 62 on the fault (after-CORNER, fault1-CORNER).

| Corner | Product before | Product after | Fault before | Fault after |
|---|---|---|---|---|
| tt | 131, 117.1 s (131, 123.3 s) | 129, 124.4 s | 180, 123.7 s (180, 158.5 s) | 56, 57.5 s |
| ss | 128, 101.2 s | 126, 128.2 s | 176, 123.4 s | 54, 52.7 s |
| ff | 134, 120.0 s | 132, 137.8 s | 189, 117.5 s | 60, 62.2 s |

Every product run printed the CI figures to the last digit, cycles apart, and every fault run printed the step_min_mv of the CI fault run: -122.772 mV at tt, -118.21 mV at ss and -119.717 mV at ff, from step_127_128_mv, with the other figures it printed equal to those of the full fault run. Over the three corners the fault takes 170 cycles against 545 and 172 CPU seconds against 365 in CI. The product's two cycles a corner (1.5 %) do not show in its CPU seconds, since this machine ran at a load of 5 to 6 and the same 131 cycles at tt took 117 s in CI and 123 to 124 s here.
