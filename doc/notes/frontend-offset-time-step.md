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
