# Front end: offset deck stalls at the first slicer clock edge

## 1. What was run

The offset deck at tt (schematic) with one, four and sixteen seeds, with time-step limits of 2 to 20 ps, Gear and trapezoidal integration, KLU and SPARSE, itl4 of 10 and 50, and the looser vntol and abstol of the lane.

## 2. Failure

With sixteen seeds, Gear at 3 and 5 ps stopped at 132.5 ps, the first slicer clock edge, with "Timestep too small" and the step cut to 6e-24 s, whatever the solver, iteration limit or tolerances. With one seed started from an operating point, Gear at 5, 10 and 20 ps and the trapezoidal rule at 5 ps stopped at the same edge, and four seeds stalled at 5 ps as well. The node named was xvref.v0b, and xbias.vgate when rx_vref was left out of a diagnostic copy, so the name does not point at the cause.

## 3. Cause

Not found. The stall comes at the time point where the slicers start to regenerate, and only Gear at 5 ps from a start under uic with one seed ran through it.

## 4. Outcome

The bench uses the trapezoidal rule with a 2 ps limit, which ran every deck tried. Gear at 5 ps took about half the CPU time a cycle on the one-seed deck where both ran.
