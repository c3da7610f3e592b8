# Front end: calibration offset from series-gate leakage

## 1. What was run

A development deck with cal high and the pad held at vddq, which is where the termination leaves it when the DRAM does not drive, printing the CTLE output offset and the gate-to-vref difference without mismatch.

## 2. Failure

With a 2-fin shunt gate the input gate sat 0.70 mV above vref at ss, and the output showed 0.57 mV that mission mode does not have.

## 3. Cause

The series gate is off in calibration, but its slvt devices leak at 105 C with 0.2 V across them, and the shunt's on-resistance turns that leakage into a gate error.

## 4. Fix

The shunt gate went to 4 fins, which adds about 0.2 fF on the gate node and none at the pad. The gate error is now 0.35 mV at ss (0.29 mV at the output) and under 0.02 mV at tt and ff.
