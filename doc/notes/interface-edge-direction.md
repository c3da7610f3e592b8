# interface: one sweep of alternating data edges gave an empty window

## 1. What was run

The first version of the interface bench at tt (`signoff sim signoff/gisdq.toml interface --corner tt`, schematic, a run since replaced in build/interface-tt). Each t line toggled once a tx_clk2 period, so its data edges rose and fell in turn, and the setup and hold walks used the same trials.

## 2. Failure

For t4..t7 the setup walk passed at -11.8 ps and failed at -10.4 ps, and the hold walk passed at -12.4 ps and failed at -14.0 ps. The bench printed 11.8 ps of setup and -12.4 ps of hold, a window of -0.6 ps that no input can fail.

## 3. Cause

The last setup pass was a falling edge and the last hold pass a rising one, and the two directions have their own aperture. At ss (build/interface-ss) a falling edge at t0 must arrive 20.1 ps before tx_clk2 falls and a rising edge 13.8 ps, both taken at vdd/2. A walk that alternates directions sees each direction only every second step and can end on the easier one.

## 4. Fix

The coarse sweep now tests every offset with a rising and then a falling edge, and the fine run repeats each of its offsets the same way. Setup and hold are walked for each direction on its own, and the larger of the two is kept on each side (`measure.interface.refined_aperture`, with a known-answer test in both orders in tests/test_interface.py).
