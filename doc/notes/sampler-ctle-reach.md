# sampler: the CTLE cannot drive the slicers to their upper trim end

## 1. What was run

A staircase deck drove the real rx_ctle, with rx_bias, rx_vref at code 16 and the pad held through 50 ohm, into one rx_phase, and stepped the pad from 0.05 V to 0.95 V (schematic, tt).

## 2. Failure

The differential CTLE output reached -320 mV at the low pad levels but stopped at +139 mV at the high ones, while the trim reaches about +260 mV.

## 3. Cause

At a high pad level the pad-side input device pulls outn below its gate less a threshold and leaves saturation, so its current and the output stop rising. The low side ends only when that device turns off.

## 4. Fix

The dac bench takes the CTLE output's common mode and output resistance from operating points of the real rx_ctle at the same corner (0.473 V and 172 ohm at tt) and drives the T/H from a bench differential source behind that resistance, with 10 ps edges. Thresholds are still read at the T/H input, which is the CTLE output node in the lane.
