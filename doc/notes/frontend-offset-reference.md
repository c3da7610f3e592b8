# Front end: residual offset read against zero held the CTLE's own offset

## 1. What was run

The first offset deck, one mismatch seed (seed 1) at tt, schematic: calibration with cal high, then a pad-level search for the differential CTLE output at which each slicer trips at its calibrated code.

## 2. Failure

residual_mv came out at 31.3 mV (sn) and 30.1 mV (sp), larger than the raw offsets of 16.9 and 3.5 mV found the same way at code 128.

## 3. Cause

With cal high both CTLE inputs sit at vref, and the CTLE output still showed 31.9 mV, the CTLE's own offset for that seed. Calibration cancels the offset of the whole chain, so after trim each slicer trips where the CTLE output equals that 31.9 mV, not zero. Reading the trip against zero counted the CTLE offset as residual.

## 4. Fix

benches/offset.py records the CTLE output at the hold edges of the calibration cycles (both inputs at vref) and takes every trip, raw and residual, against it. The same seed then gave residuals of -1.8 and -0.6 mV and raw offsets of -35.4 and -15.0 mV, all referred to the CTLE output. This is the slicer offset that the pad sees, scaled by the CTLE gain, with the CTLE, T/H and slicer parts together.
