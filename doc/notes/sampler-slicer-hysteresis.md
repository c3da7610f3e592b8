# sampler: slicer threshold remembered the previous decision

## 1. What was run

A hand deck drove one StrongARM slicer from an ideal differential source at a 0.45 V common mode, clocked at 4 GHz through clk_buf and two inverters, and found its threshold by bisection at zero trim (schematic, tt and ss). The first of two samples forced q low or high, and the second was bisected.

## 2. Failure

The threshold moved by about ±11 mV with the previous decision at tt. At ss a trim prototype with 4 fF on each integration node showed the same size of shift, and its integration nodes started evaluation at 0.56 V instead of 0.665 V.

## 3. Cause

In the set-reset latch, latp and latn drove the upper NMOS of each NAND stack. The source of that device sits at ground or floats up depending on the stored state, so the capacitance that loads latp and latn depended on q. At ss, one precharge fin could not recharge 4 fF in the 125 ps low phase, so each evaluation started from what the last one left.

## 4. Fix

latp and latn now drive the lower NMOS of each stack, which left ±0.6 mV in the same run. The integration nodes have 4-fin precharge devices, and every later bench forces the previous decision with a first sample rather than relying on the operating point.
