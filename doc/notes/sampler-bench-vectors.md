# sampler: bench figures lost across transient runs

## 1. What was run

The threshold benches bisect the input over eleven to twelve transient runs and then run once more at threshold plus 5 mV for the decision time (signoff sim, dev configuration, tt, ss, ff).

## 2. Failure

The first versions printed no threshold. A single-sample bisection from the operating point gave thresholds that differed by several millivolts from a sweep of the same deck.

## 3. Cause

A vector made with let after a tran belongs to the plot of that run, so a print after the next tran could not find it. Bisection variables made before the first tran live in the constant plot and survive, which is why the loops themselves worked. The operating point of a set-reset latch is not defined, so each single-sample run started the slicer in a state of the solver's choosing.

## 4. Fix

Each figure is echoed as soon as it is computed, before the next run, decks that run a transient before a bisection switch back to the constant plot first, and the time measures read the last q edge. Every threshold bench now takes two samples, the first forcing q low, and bisects the second.
