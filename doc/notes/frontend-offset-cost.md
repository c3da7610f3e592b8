# Front end: offset bench costs 15 CPU minutes a corner, now 7 to 9

## 1. What was run

`signoff sim signoff/gisdq.toml offset --corner tt` and `--corner ss` (schematic), sixteen seeds, with the bench as committed.

## 2. Failure

The bench took 898 CPU seconds at tt and 861 at ss against a budget of 6 CPU minutes a corner; a rerun at tt gave the same figures in 795 seconds, and ff took 825. At tt the calibration deck ran 10 clock cycles in 246 seconds and the trip deck 27 cycles in 683 seconds, about 25 CPU seconds a 250 ps cycle.

## 3. Cause

Each of the sixteen copies holds 248 devices, 214 of them in its two slicers (107 each, trim plates included), and every cycle moves all of them. At the 2 ps step limit (doc/notes/frontend-offset-time-step.md) a cycle takes about 125 time points of 3.3 iterations each. The cost scales with the slicer's device count and with the number of cycles, not with the seeds' offsets.

## 4. Attempts

The first deck, with one seed, used rx_phase and a rx_vref and rx_bias for every copy (506 devices a copy) and ran 46 cycles at 2.9 CPU seconds a cycle. Replacing rx_phase by the T/H, the slicer pair and three clk_buf, with one rx_vref and rx_bias shared by all copies, brought a copy to 320 devices, and the slicer's smaller trim, which came into the tree before the runs above, to 248. Searching the sp and sn trips of a seed as one pair, in which every decision narrows both brackets, and narrower spans brought the run from 46 to 35-37 cycles. Gear integration at a 5 ps limit cost about half as much a cycle with one seed but stalls with sixteen. Sixteen seeds therefore stay about 2.5 times over the budget; six seeds would fit it.

## 5. Cycles cut

The bench now runs one deck instead of two and starts every search from a prediction; every figure is still taken from the slicers' decisions against the CTLE output read at the hold edges, and the searches end at the same widths as before (0.4 mV at the pad for the residual, 2 mV for the raw offset).

| Part | Before | Now |
|---|---|---|
| Decks, operating points of 16 copies | calibration and trips, two | one, cal switched off for every copy in one cycle |
| Start cycles | 2 + 2, and 1 between the trip searches | 0; the first cycle is the code-128 step |
| Code search | 8 steps from code 128 | 4-6 steps from a predicted bracket, ending at the code the MSB-first search reaches |
| Residual search | ±11 mV at the pad, sp then sn | about -4.5 to +1.5 mV at the pad, both slicers on shared levels |
| Raw search | ±192 mV at the pad, sp then sn | about ±8 mV around a prediction, sp then sn, one cycle held after each jump |

The code search starts from the slicer's threshold estimated from the drawn shifts of its input and latch pull-down pairs and the CTLE output read after the first cycle. With decisions monotonic in the code, the logic's MSB-first search ends at the highest code decided 1, so a search that has seen code c decided 1 and c + 1 decided 0 has the same result. The raw search starts from the same estimate once its shared part and the code step have been fitted to the 32 codes found, and each copy's pad levels come from its own CTLE transfer, taken by operating points of the sixteen CTLEs with their mismatch: with a large tail mismatch the CTLE's output peaks 60 to 150 mV above its shorted level, and a fixed gain put the raw brackets of seed 3 tens of millivolts short in a trial run at ff.

Three things found on the way shaped the order of the searches. The sixteen CTLEs share one Vref, and a pad step of tens of millivolts on one copy moves the others' outputs by tenths of a millivolt, so no raw search starts before every residual search has ended, and every copy leaves calibration in the same cycle. The CTLE's peaking and slow tail leave the output at the hold edge after a jump of tens of millivolts off by a millivolt or more depending on where it came from; decisions 0.6 microvolts apart in output then disagreed in a trial run at tt, so the first level of each raw search is held one cycle before its decision is taken. Brackets searched on the live CTLE output, read at each hold edge, closed more slowly than brackets at the pad, because the output keeps moving through the slow tail.

## 6. Result

The runs below are schematic runs of the bench as committed (`signoff sim signoff/gisdq.toml offset --corner C`, run folders under build/offset/), on this machine with other benches running; the CI figures of section 2 ran about 1.4 times higher than the same bench here.

| Corner | Cycles before / now / 3 ps | CPU s before / now / 3 ps | Run folders before / now |
|---|---|---|---|
| tt | 37 / 25 / 24 | 609 / 417 / 337 | old-tt / new-tt |
| ss | 39 / 27 / 27 | 712 / 516 / 399 | old-ss / new-ss |
| ff | 37 / 26 / 25 | 697 / 524 / 364 | old-ff / new-ff |

The 3 ps column is the bench with only its step limit raised to 3 ps (build/offset-step/step3-C, same command, schematic). It was not adopted, since it moved residuals by up to 2.35 mV at an unchanged code (doc/notes/frontend-offset-time-step.md, section 5).

A cycle still costs about 17 CPU seconds (139 time points of 3.25 Newton iterations), so the bench stands at 7 to 9 CPU minutes a corner here and, by the ratio above, 10 to 12 in CI, against the 6 planned. With every wire load doubled at ss it took 26 cycles and 467 CPU seconds (new-ss-w2). The per-seed figures agree with the old bench: at tt every code is the same, the residuals differ by at most 0.39 mV against brackets of up to 0.57 mV, and the raw offsets by at most 1.8 mV against the old brackets of up to 3.6 mV (build/offset/new-tt/spec/offset/tt/offset_slicers.txt against old-tt). At ss one code of 32 differs (seed 8 sp, 109 before and 110 now): the slicer's threshold at code 110 lies 0.2 mV above the shorted level, and the two searches reached that code after different decisions; its residual is -0.18 mV now against -2.91 mV. The other residuals at ss and ff differ by at most 0.60 and 0.38 mV, against old brackets of up to 0.63 and 0.53 mV, and the raw offsets by at most 1.6 and 2.6 mV. The worst figures are 2.81 / 2.67 / 2.68 mV residual and 125.7 / 109.1 / 136.3 mV raw at tt / ss / ff, against 2.99 / 2.91 / 2.75 and 126.9 / 109.2 / 135.6 mV before.

The cycles left are 6 of calibration, 6 of residual search and about 13 of raw search. Cutting the raw search further needs copies that do not disturb each other, which the shared Vref prevents, or fewer time points a cycle. The trapezoidal rule at a 3 ps limit took 28 % fewer Newton iterations on the whole bench at every corner, but left ss and ff above 360 CPU seconds and moved the per-slicer residuals by more than their brackets, so the bench keeps 2 ps.

The bench now takes steps of up to 4 ps in the quiet part of each cycle, from 190 to 244 ps, and holds 2 ps elsewhere with a step-bound device: 8.3 % fewer time points and 6 to 7 % fewer iterations at every corner, with every code and figure within 1 uV of the 2 ps runs (doc/notes/frontend-offset-time-step.md, section 8). An 8 ps window cut the iterations by 9 to 11 % but moved one residual at ss by more than its bracket.
