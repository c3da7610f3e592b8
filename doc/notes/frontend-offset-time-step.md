# Front end: offset deck stalls at the first slicer clock edge

## 1. What was run

The offset deck at tt (schematic) with one, four and sixteen seeds, with time-step limits of 2 to 20 ps, Gear and trapezoidal integration, KLU and SPARSE, itl4 of 10 and 50, and the looser vntol and abstol of the lane.

## 2. Failure

With sixteen seeds, Gear at 3 and 5 ps stopped at 132.5 ps, the first slicer clock edge, with "Timestep too small" and the step cut to 6e-24 s, whatever the solver, iteration limit or tolerances. With one seed started from an operating point, Gear at 5, 10 and 20 ps and the trapezoidal rule at 5 ps stopped at the same edge, and four seeds stalled at 5 ps as well. The node named was xvref.v0b, and xbias.vgate when rx_vref was left out of a diagnostic copy, so the name does not point at the cause.

## 3. Cause

Not found. The stall comes at the time point where the slicers start to regenerate, and only Gear at 5 ps from a start under uic with one seed ran through it.

## 4. Outcome

The bench uses the trapezoidal rule with a 2 ps limit, which ran every deck tried. Gear at 5 ps took about half the CPU time a cycle on the one-seed deck where both ran.

## 5. Trapezoidal rule at 3 ps at every corner

The bench as committed on 7551a85, with only TIME_STEP_LIMIT set to 3 ps, was run at tt, ss and ff (`signoff sim signoff/gisdq.toml offset --corner C`, schematic, run folders build/offset-step/step3-C, three runs at once beside other benches). Its per-slicer tables were compared with those of the 2 ps runs build/offset/new-C, made from d61f652; the search decks of the two limits differ only in their .tran line. The counts below are the search deck's, from the ngspice statistics in offset_searches.log, and the CPU seconds are the bench's own cpu_seconds.

| Corner | Limit | Cycles | Time points | Newton iterations | CPU s | Run folder |
|---|---|---|---|---|---|---|
| tt | 2 ps | 25 | 3,473 | 11,286 | 417 | build/offset/new-tt |
| tt | 3 ps | 24 | 2,333 | 8,153 | 337 | build/offset-step/step3-tt |
| ss | 2 ps | 27 | 3,751 | 12,744 | 516 | build/offset/new-ss |
| ss | 3 ps | 27 | 2,621 | 9,212 | 399 | build/offset-step/step3-ss |
| ff | 2 ps | 26 | 3,612 | 11,364 | 524 | build/offset/new-ff |
| ff | 3 ps | 25 | 2,427 | 8,083 | 364 | build/offset-step/step3-ff |

Every deck ran through without a stall; the tt deck rejected one time point. A cycle took 28 to 29 % fewer iterations at 3 ps and 14 to 16 CPU seconds instead of 17 to 20, so even 3 ps would leave ss and ff above 360 CPU seconds on this machine.

The worst figures stayed within their brackets, as the next table shows (mV, at the CTLE output).

| Corner | residual_mv 2 ps / 3 ps | Worst seed | raw_mv 2 ps / 3 ps | raw_mean_mv | raw_sigma_mv |
|---|---|---|---|---|---|
| tt | 2.81 / 2.80 | 4 / 15 | 125.69 / 125.31 | 33.83 / 33.74 | 36.49 / 36.64 |
| ss | 2.67 / 2.73 | 1 / 8 | 109.05 / 108.82 | 26.21 / 26.22 | 32.76 / 32.78 |
| ff | 2.68 / 2.56 | 4 / 1 | 136.28 / 135.87 | 38.59 / 38.44 | 39.17 / 39.20 |

The per-slicer figures did not. The table below gives, for each corner, the codes that differ, the largest residual difference among slicers that kept their code, against the brackets of both runs, and the largest raw difference (codes of 32, mV).

| Corner | Codes differing | Residuals outside bracket | Largest residual difference | Raw outside bracket | Largest raw difference |
|---|---|---|---|---|---|
| tt | 6 | 8 of 26 | 1.30, seed 7 sn (0.28 / 0.37) | 0 | 1.39, seed 16 sp (1.75 / 1.57) |
| ss | 3 | 1 of 29 | 0.61, seed 6 sp (0.24 / 0.13) | 0 | 1.79, seed 16 sn (1.85 / 1.81) |
| ff | 12 | 14 of 20 | 2.35, seed 7 sp (0.31 / 0.36) | 2 | 1.90, seed 7 sn (1.62 / 0.98) |

Only some of the code changes fit the explanation given for the single change between the earlier benches (doc/notes/frontend-offset-cost.md): at tt seed 4 sn (116 at 2 ps, 117 at 3 ps), at ss seeds 8 sp and 15 sn and at ff seed 1 sn the threshold at the higher code, estimated from each run's residual and the fitted code step, lies within 0.3 mV of the shorted level in both runs, within one search width. The others do not: at ff seed 3 sn took code 79 with a residual of -1.69 mV at 2 ps and code 78 with -1.37 mV at 3 ps, so at one code step of about 2.75 mV its threshold at code 79 moved by about 3 mV with the step limit; seeds 1 sp, 6 sp, 9 sp, 10 sn, 15 sn, 15 sp and 16 sn at ff moved by 2.0 to 3.4 mV the same way, 7 sn and 16 sp at ff by about 1.4 mV, and seeds 3 sp, 15 sn, 15 sp and 16 sn at tt and 3 sp at ss by 0.8 to 1.6 mV. The shorted levels agree within 1 uV, so the difference lies in the slicers' decisions, not in the CTLE output. Of the fourteen residuals at ff outside their brackets, eleven moved up by 0.6 to 2.3 mV and three down by 0.8 to 2.4 mV. A residual counts as outside when it differs by more than the wider of its two brackets.

## 6. Check at 1 ps

To tell which limit moved the slicers, the same bench ran at tt and ff with the limit at 1 ps (build/offset-step/step1-tt and step1-ff, same command, schematic). At tt it took 25 cycles, 6,617 time points, 20,081 iterations and 976 CPU seconds; at ff 26 cycles, 6,882 points, 20,568 iterations and 1,020 CPU seconds. The table below compares each limit with it (codes of 32, residuals among slicers that kept their code, mV).

| Corner | Against 1 ps | Codes differing | Residuals outside bracket | Largest residual difference | Raw outside bracket | Largest raw difference |
|---|---|---|---|---|---|---|
| tt | 2 ps | 0 | 4 of 32 | 0.85, seed 10 sn | 0 | 0.98, seed 6 sn |
| tt | 3 ps | 6 | 6 of 26 | 0.92, seed 6 sp | 0 | 1.39, seed 16 sp |
| ff | 2 ps | 2 | 3 of 30 | 1.28, seed 6 sp | 1 | 1.71, seed 7 sp |
| ff | 3 ps | 14 | 11 of 18 | 2.02, seed 2 sp | 1 | 1.93, seed 13 sp |

Both code changes between 1 and 2 ps at ff lie where the threshold meets the level: seed 3 sp took code 90 at 1 ps with a residual of -0.06 mV, and seed 5 sn code 126 at 2 ps with +0.03 mV. At tt the raw offsets at 1 and 2 ps agree within 10 uV but for one slicer. The worst figures at 1 ps were 2.43 and 2.93 mV residual and 125.68 and 135.41 mV raw at tt and ff, within one bracket of those at 2 ps. The 2 ps residuals thus carry a step error of up to about 1.3 mV on single slicers as well, about half that of 3 ps; the worst residual stays near 3 mV at every limit tried, against the limit of 8 mV.

## 7. Outcome at 3 ps

The 3 ps limit fails the comparison at every corner: residuals at an unchanged code differ by up to 1.30, 0.61 and 2.35 mV at tt, ss and ff against brackets under 0.6 mV, codes change where the threshold lies well away from the level, and two raw offsets at ff differ by more than their brackets; against 1 ps it moves about twice as far as 2 ps does. The bench keeps the trapezoidal rule at 2 ps. No tolerance or other option was changed for these runs.

## 8. Longer steps in the quiet part of each cycle

### 8.1 What was run

The limit of section 7 holds for the whole run, yet only some parts of a cycle carry the hold edge, the slicers' decisions, their reset and the pad steps. This section tries a looser limit outside those parts, with the bench of d61f652 and its 2 ps runs as the reference: the CI runs in build/signoff/gisdq/spec/offset/C, whose per-slicer tables are identical to those of build/offset/new-C. All runs are schematic runs of `signoff sim signoff/gisdq.toml offset --corner C` unless a deck is named; short decks are the CI search deck at tt run in batch for five cycles with cal high at code 128 (build/offset-work/short).

### 8.2 Where the 2 ps limit binds

In the 2 ps run at tt every step is 2 ps except after the clock source's corners at 0, 25, 125 and 150 ps of each cycle and after the pause at 140 ps, where ngspice restarts the step at 0.2 ps; a cycle takes 139 time points. The waves of the CI runs place the events as the next table shows (ps from the start of the clock source's fall).

| Event | tt | ss | ff |
|---|---|---|---|
| T/H hold edge, ck at half swing | 23 | 26 | 23 |
| Slicer outputs switching, first to last | 64 to 96 | 80 to 126 | 52 to 74 |
| T/H back to track | 150 | 151 | 149 |

The pad level and codes step at the pause, 140 ps, or at 180 ps when a slicer is read a second time. The part from 10 ps after 180 ps to 6 ps ahead of the next corner, 190 to 244 ps, holds no event and took 26.4 time points a cycle at every corner. Errors in the CTLE's settling there reach both the slicer input and the output that the bench reads at the hold edge, so they do not move a trip.

### 8.3 Source corners every 2 ps

ngspice takes a time point on every source corner but restarts the step after each at a tenth of the step before, or of the gap to the next corner, and at first order. An RC driven through a source with corners every 2 ps at a 10 ps limit (build/offset-work/probe/bp.sp) took five points per 2 ps. On the short deck an 8 ps limit with corners at 2 ps or 5 ps spacing from -2 to 88 ps and from 118 to 192 ps of each cycle cost more than the 2 ps limit, as the table shows (five cycles and 100 ps).

| Short deck | Limit | Time points | Newton iterations | Analysis s |
|---|---|---|---|---|
| base2 | 2 ps | 739 | 2,292 | 123 |
| win2s | 8 ps, corners every 2 ps | 2,213 | 6,425 | 340 |
| win5s | 8 ps, corners every 5 ps | 1,039 | 3,208 | 170 |

With corners every 5 ps the two windows took 87 and 77 points a cycle against 49 and 43 at 2 ps, while the parts between them fell from 43 to 21. The first tries, lte8 (8 ps everywhere) and win2 (corners from 98 ps on), stopped at 66 ps with a timestep too small at xvref.v0_b while the SR latches settle from the operating point, so the first 100 ps keep the 2 ps limit as well.

### 8.4 Step bound by time

A Verilog-A device that calls `$bound_step`, compiled with openvaf and loaded with `pre_osdi`, bounds the step in ngspice's truncation check without a breakpoint. The bench wrote one on the ground node, drawing no current, with a bound of 8 ps from 190 to 244 ps of every cycle after the first 100 ps and 2 ps elsewhere, and ran at an 8 ps limit; a check on the saved time points failed the run on any step over 2 ps outside those windows. Leaving a window, where the bound drops to 2 ps, costs one rejected point a cycle, and ending each window 6 ps before the hold edge leaves the steps from the clock source's corner to the pause the same as at 2 ps. On the short deck (pace8) it took 649 time points and 2,076 iterations against 739 and 2,292, the CTLE outputs at the hold reads agreed within 0.37 uV and the slicer outputs switched at the same time points.

The full runs (build/offset-work/pace-C, three at once beside other benches) took the same cycles and 12.5 % fewer time points at every corner; the counts are the search deck's.

| Corner | Cycles 2 ps / window | Time points | Newton iterations | Rejected points | CPU s 2 ps / window |
|---|---|---|---|---|---|
| tt | 25 / 25 | 3,473 / 3,041 | 11,286 / 10,238 | 0 / 24 | 508 / 553 |
| ss | 27 / 27 | 3,751 / 3,283 | 12,744 / 11,386 | 0 / 26 | 584 / 610 |
| ff | 26 / 26 | 3,612 / 3,162 | 11,364 / 10,363 | 0 / 25 | 523 / 557 |

The iterations fell by 9 to 11 %, less than the points, since the longer steps take more iterations each. The CPU seconds do not show the cut: the window runs shared the machine with other benches and took about 54 ms an iteration, against 45 ms in CI.

The worst figures moved by less than a microvolt at every corner, as the next table shows (mV, 2 ps / window).

| Corner | residual_mv | Worst seed | raw_mv | raw_mean_mv | raw_sigma_mv |
|---|---|---|---|---|---|
| tt | 2.8077 / 2.8072 | 4 / 4 | 125.687 / 125.686 | 33.8283 / 33.8282 | 36.4915 / 36.4914 |
| ss | 2.6725 / 2.6730 | 1 / 1 | 109.049 / 109.049 | 26.2066 / 26.2071 | 32.7626 / 32.7626 |
| ff | 2.6775 / 2.6778 | 4 / 4 | 136.282 / 136.282 | 38.5928 / 38.5923 | 39.1736 / 39.1737 |

Every code was the same at every corner, every raw offset within 3 uV and every shorted level within 1 uV, the resolution of the tables. At tt and ff every residual agreed within 1 uV. At ss 30 residuals agreed within 1 uV, and seed 7's two slicers took other searches: in cycle 8 the level stood at 27.145 mV in both runs (1 uV apart) and slicer sp decided 1 at 2 ps and 0 with the window. Its residual moved from -1.028 to -0.759 mV, by 0.269 mV against brackets of 0.252 and 0.263 mV, and that of sn from -0.477 to -0.298 mV, by 0.179 mV against 0.264 and 0.180 mV. The two brackets of sp lie on either side of 27.14 mV, 10 uV apart: the 2 ps run decided 1 at 27.1356 mV in cycle 10, the window run 0 at 27.146 mV in cycle 8.

### 8.5 Window from 150 ps

A second version opened the window at 150 ps, 10 ps after the pause, only in cycles whose slicers had all decided at the pause, through a gate node that the bench set at each pause. The tt run (build/offset-work/gate-tt) stopped at 270.6 ps, 170.6 ps into the first cycle, where the slicers reset, with a timestep too small at xvref.v0_b; the ss and ff runs had passed four cycles when they were stopped by hand. The slicers' reset keeps the 2 ps limit.

### 8.6 Check with 1 ps in the window

To tell the window's step from chance, the same device held the step at 1 ps from 190 to 244 ps and at 2 ps elsewhere, at a 2 ps limit, in cycles decided at the pause (build/offset-work/fine1-C). Every code, residual and raw offset agreed with the 2 ps runs within 1 uV at every corner, seed 7 at ss included, and the worst figures within 0.1 uV. The CTLE outputs at the hold reads of the decided cycles differed from the 2 ps runs by a median of 0.02 to 0.06 uV with the 1 ps window and of 0.3 to 0.7 uV with the 8 ps window; the largest differences with the 8 ps window, up to 45 uV at tt, fell in the cycle that each raw search holds untaken after its first jump. The flipped decision at ss thus comes from the 8 ps steps, which move the levels by about a microvolt, at a level that lay within about a microvolt of the slicer's trip. The 1 ps window took 4,170, 4,506 and 4,338 time points at tt, ss and ff.

### 8.7 Window at 4 ps

The 8 ps window of section 8.4 fails the comparison of section 7 at ss, where one residual moved by 0.269 mV against its bracket of 0.252 mV, though its codes, raw offsets and worst figures matched at every corner. The same window with a bound and limit of 4 ps ran at every corner (build/offset-work/quiet4-C, three at once beside other benches); its device text differs from the committed one only in the digits of the window's end, 2.4400000000000004e-10 against 2.44e-10 s. The counts are the search deck's; the CPU seconds are the bench's own, which here came to about 46 ms an iteration against 45 ms in CI.

| Corner | Cycles | Time points 2 ps / 4 ps | Newton iterations | Rejected points | CPU s 2 ps / 4 ps |
|---|---|---|---|---|---|
| tt | 25 / 25 | 3,473 / 3,185 | 11,286 / 10,586 | 0 / 24 | 508 / 486 |
| ss | 27 / 27 | 3,751 / 3,439 | 12,744 / 11,824 | 0 / 26 | 584 / 562 |
| ff | 26 / 26 | 3,612 / 3,312 | 11,364 / 10,695 | 0 / 25 | 523 / 490 |

The committed bench reran at every corner (build/offset-work/final-C) with the same per-slicer tables and counts, and 580, 644 and 587 CPU seconds on a busier machine, so the CPU seconds here follow the load more than the cut; the iterations are the measure. The window took 13.7 time points a cycle instead of 26.4, 8.3 % fewer in all, and 6 to 7 % fewer iterations. Every code was the same at every corner and every residual, raw offset and shorted level agreed with the 2 ps runs within 1 uV, so no residual moved by more than a thousandth of its bracket. The CTLE outputs at the hold reads differed by a median of 0.06 to 0.12 uV. The worst figures are given below (mV, 2 ps / 4 ps).

| Corner | residual_mv | Worst seed | raw_mv | raw_mean_mv | raw_sigma_mv |
|---|---|---|---|---|---|
| tt | 2.8077 / 2.8076 | 4 / 4 | 125.687 / 125.686 | 33.8283 / 33.8283 | 36.4915 / 36.4915 |
| ss | 2.6725 / 2.6723 | 1 / 1 | 109.049 / 109.049 | 26.2066 / 26.2066 | 32.7626 / 32.7626 |
| ff | 2.6775 / 2.6775 | 4 / 4 | 136.282 / 136.282 | 38.5928 / 38.5927 | 39.1736 / 39.1736 |

### 8.8 Outcome

The bench takes steps of up to 4 ps from 190 to 244 ps of each cycle and keeps 2 ps everywhere else, through the step-bound device, which it writes from its cycle timing and compiles with openvaf in the run folder; a run with a step over 2 ps outside the window fails. The cut is small: 6 to 7 % of the search deck's iterations, 30 to 41 CPU seconds a corner at 45 ms an iteration (21 to 33 seconds in the runs above, against the CI runs), so the bench stays at about 8 to 9 CPU minutes a corner in CI against the 6 planned. Source corners cost more than they save, the window cannot open before the slicers' reset, and 8 ps flipped a decision at ss. The gated version of section 8.5 is kept as build/offset-work/gated-window.patch.
