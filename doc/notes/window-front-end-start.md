# window: front end still settling under uic

## 1. What was run

The first cut of benches/window.py at tt (schematic): rx_top alone, started from zero with `uic` as the lane deck is, with only the Vref decap given an initial condition.

## 2. Failure

The CTLE output common mode was 0.70 V at 0.3 ns, 0.66 V at 0.6 ns and 0.56 V at 1.0 ns, and came down to 0.485 V only near 3 ns. Most of the measured cycles therefore ran the T/H and the slicers well above their 0.40-0.50 V input common mode. vref, started at its DC level of 0.505 V, read 0.518 V at 0.5 ns.

## 3. Cause

Under `uic` every node without an initial condition starts at zero. nbias has to charge its 150 fF compensation capacitor from the error amplifier of rx_bias, which takes several nanoseconds (see the front-end note on the bias amplifier). vref takes a kick of about 15 mV within the first 5 ps, while the CTLE outputs and sources charge from zero through the 240-fin input device on the vref side, and the DAC tree brings it back only over nanoseconds. Initial conditions on the CTLE outputs and on the hold nodes did not remove the kick: the CTLE outputs still started near 0.05 V.

## 4. Fix

The bench first runs a DC operating point of rx_bias and rx_vref at the same corner and starts nbias and vref from it. The common mode is then 0.42-0.49 V from 0.1 ns onwards. vref stays 3-7 mV above its DC level from 0.5 ns to the end of the run, which the pad offset of the stimulus absorbs. The lane deck starts from zero in the same way, with no initial condition on nbias or vref.
