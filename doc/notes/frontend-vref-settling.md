# Front end: rx_vref tree settled slowly at ss

## 1. What was run

A development transient stepping rx_vref from code 0 to code 31 with the CTLE on its output, measuring the time until vref stays within 0.9 mV (half a step) of its final value.

## 2. Failure

With 2-fin lvt gates in the tree the step took 23 ns at tt and 37 ns at ss, more than half of the 64 word clocks of a training step.

## 3. Cause

The selected path runs through five gates in series at about 0.5 V, where the NMOS halves have little drive at ss, and they charge the 200 fF decap.

## 4. Fix

The tree gates went to 4 fins. The same step now settles in 13, 21 and 9 ns at tt, ss and ff. Leakage of the unselected gates is still negligible: code steps are 1.806, 1.716 and 1.897 mV at tt, ss and ff, equal to within 1 uV.
