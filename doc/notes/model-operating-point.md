# Model: front-end operating point with holding T/H loads

The first characterisation decks tied T/H 2 and 3 to hold, as benches/pulse.sp does with three of its four, and every operating point went through gmin stepping. At tt the two operating points of the levels deck took 15 CPU seconds. Without KLU the same two took 3,695 Newton iterations and put the high level of the CTLE output at 109 mV, against 122 mV with KLU. Without the T/H loads one operating point converged in 249 iterations at 122.2 mV.

A holding T/H leaves its hold pair to leakage alone, so the solver has almost nothing to pin those nodes to. Every T/H of the model decks now tracks at the operating point (145 iterations, 122.2 mV), and the two that hold are switched to hold 20 ps into the transient by clocks through 50 ohm. Both operating points of the levels deck now take about 1.5 CPU seconds at tt (model bench at tt, schematic).
