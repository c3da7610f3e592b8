# sampler: trim end steps above 4 mV with slow devices at 0 °C

## 1. What was run

The dac_ends bench (benches/dac_ends.py) finds the trip points of sp at codes 0 to 2 and 253 to 255 with sn held at code 128 and at the mirrored code (255 at the low end, 1 at the high end), and takes each step between two codes at the same partner code. It was run through `signoff sim signoff/gisdq.toml dac_ends --corner C --at temp=T --at vdd=V --at vddq=Q` at all 24 crossings of tt, ss and ff, 0 and 105 °C, and vdd and vddq each at 0.665 and 0.735 V (schematic, no mismatch). The same crossings were run on a copy of the bench that takes the steps on sn with sp held, and on copies of the project with each trim candidate of section 4 in place of rx_slicer.

The trip points were checked on a copy of the bench that, after each search, moved the input 0.05 mV against each decision for 24 cycles: on sp at ss, 0 °C and 0.735 V with 5.1 aF and 4.9 aF trim units, and on sn at tt, 0 °C, vdd 0.735 V and vddq 0.665 V with 4.8 aF units. The decisions alternated from the third cycle on, and the mean of the last 16 levels lay within 0.1 mV of the search's midpoint, so the bench's 0.2 mV resolution holds for a code searched once. A code searched a second time from the other side gave a trip point 0.2 mV away on sp and up to 0.55 mV away on sn. The trip point depends on the levels of the cycles before it, as doc/notes/sampler-dac-cpu.md (section 7) found for the dac bench, so a single step carries up to about 0.5 mV of that history.

## 2. Failure

With 6 aF trim units the largest end step was 4.90 mV at ss, 0 °C, vdd 0.665 V and vddq 0.735 V, 4.75 to 4.80 mV at the other three crossings of ss at 0 °C, and 3.91 to 4.11 mV at tt at 0 °C. At the sign-off corners it was 3.20 to 3.66 mV. The range either side of code 128 ran from about 250 mV at ff, 105 °C, 0.665 V to about 355 mV at ss, 0 °C, 0.735 V. The dac bench did not see this: it runs at the sign-off corners only, and takes each step between the two slicers of one phase.

## 3. Cause

The end step follows the range of the trim at the crossing. Near code 128 a code moves the threshold by about 2 mV, and towards the end codes the threshold per unit of kick grows, as the input pair integrates far from balance. The wider the range, the further out the end codes sit and the steeper the transfer there. Slow devices at 0 °C with 0.735 V gave the widest range and the largest steps. The two candidates of section 4 that brought code 0 at ss, 0 °C, 0.735 V to about 282 mV brought its end steps to 3.27 and 3.17 mV there, one by smaller capacitors and one by more load on the plate clocks.

The partner adds to this. Its trim plates kick its own integration nodes, which reach the shared hold nodes through its input pair. With the partner at the mirrored code instead of 128, the end codes moved 6 to 14 mV further out, and single steps differed by up to 1.1 mV between the two partner codes, part of which is the dependence on the cycles before (section 1).

How far a kick moves the threshold depends on how fast the plates move against the start of evaluation. Doubling the wire loads on the plates alone, at ss, took code 0 from 288 to 217 mV. Doubling the other wire loads of the slicer one group at a time (integration nodes, plate clocks, latch, tail and outputs) moved it by 10 mV at most, and doubling every wire load outside the slicer by 2 mV.

## 4. Fix

Four candidates were run, each with the plate capacitors and pads changed on both sides:

| Candidate | Code 0 / 255, ss | Code 0 / 255, ff at 105 °C and 0.665 V | Largest end step | Code 0 / 255, ss, doubled wire loads |
|---|---|---|---|---|
| 6 aF units (before) | 288 / 295 mV | 246 / 252 mV | 4.90 mV | 218 / 222 mV |
| units of 5.1 aF | 250 / 256 mV | 215 / 220 mV | 3.57 mV | 190 / 193 mV |
| units of 4.8 aF | 237 / 243 mV | 204 / 209 mV | 3.27 mV (3.71 mV on sn) | 181 / 184 mV |
| 6 aF units, a plate fin for each 96 aF | 239 / 243 mV | 203 / 207 mV | 3.22 mV (8 crossings) | 171 / 173 mV |
| units of 5.1 aF, plate clocks and slicer clock 1.5 times as strong | 357 / 374 mV | 288 / 298 mV | beyond the bench's 420 mV reach at ss and 0 °C | 264 / 271 mV |

The table gives the magnitudes of the trip points of codes 0 and 255 with the partner at code 128, and the largest end step over the 24 crossings, or over the eight crossings run where the table says so (dac_ends, schematic). Plates with a fin for each 96 aF were faster but loaded the plate clocks with more wire, and narrowed the range as much as smaller capacitors did, with more range lost at doubled wire loads. Stronger clocks widened the range by about 40 % on the same capacitors.

The trim unit is now 4.8 aF, with every capacitor and pad scaled by 0.8, so each plate carries 153.6 aF a fin. Over the 24 crossings the largest end step is 3.27 mV on sp and 3.71 mV on sn, and the smallest 1.57 mV. At the sign-off corners the dac bench gives (signoff sim dac, schematic):

| Figure | tt | ss | ff |
|---|---|---|---|
| Range above / below code 128 | 246.1 / 249.2 mV | 239.7 / 242.0 mV | 241.0 / 243.1 mV |
| Largest / smallest step (between the two slicers) | 2.32 / 1.02 mV | 2.02 / 0.25 mV | 2.86 / 0.74 mV |
| 5 mV decision at code 0 / 255 | 40.2 / 41.1 ps | 56.5 / 57.5 ps | 30.4 / 30.9 ps |
| Kickback on the hold node | 1.50 mV | 1.71 mV | 1.04 mV |

The smallest step of the dac bench at ss is its step from code 127 to 128, taken between sp at 127 and sn at 128.

The whole trim was also run at the 24 crossings, on a copy of the dac bench that takes the step from code 127 to 128 on sp with sn held at 128 (one pair more). Its largest step was 3.40 mV, at ss, 0 °C, vdd 0.735 V and vddq 0.665 V, and its smallest 0.25 mV, the step from 127 to 128 at ss with vdd 0.665 V, so the trim is monotonic at every crossing. The ranges ran from 205 mV (ff, 105 °C, 0.665 V) to 289 mV (ss, 0 °C, 0.735 V) either side, the 5 mV decisions at the end codes took 58.2 ps at most and the kickback stayed within 2.21 mV. That major carry is the trim's thinnest margin. Dithered on sp with sn at 128, as in section 1, it was +0.25 mV at ss and 0 °C with vdd 0.665 V and either vddq, +0.43 mV at the ss sign-off corner and +0.75 mV at tt, 0 °C, 0.665 V, the same in each of three repeats. The 6 aF trim's dac bench gave 0.76 mV for it at ss, between the two slicers. The offset bench gives residual offsets of 2.39, 2.70 and 2.31 mV at tt, ss and ff in 23, 24 and 24 cycles, against 22 to 23 before. The lanes at tt, ss and ff carry every read and write bit on the codes trained on the new model parameter sets, and training takes 7,017 word clocks at each corner.

## 5. Cost

With every wire load doubled, the range falls to 182 to 193 mV either side at tt, ss and ff (signoff sim dac with `--at cwire=0.3e-15`, schematic), below the project's 200 mV rows, which hold at the nominal wire load with 40 mV to spare. Before the change it was 219 to 222 mV at ss. The specification's ±100 mV holds at doubled wire loads. The need that set the 200 mV floor, about 100 mV of raw offset at 3.5 sigma and 80 mV of h1, is 180 mV.

In the `make wireload` run on the 4.8 aF trim, the offset bench at ss with doubled wire loads stopped without a figure: two decisions of sn at seed 11, 17 uV apart at the CTLE output, disagreed, and the bench fails on decisions that no single trip point explains. A copy with the offset bench's start constants of the 6 aF trim (a shared part of 6.6 mV and a code step of 2.4 to 3.2 mV) ran the same corner to a residual of 2.22 mV in 29 cycles, so the stop comes from the order of the trials and the trip point's dependence on the cycles before it (section 1), not from the offset. The offset bench's runs at the nominal wire load are not affected.
