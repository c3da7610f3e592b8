# measure: PRBS alignment picked a period alias

## 1. What was run

The unit test of `measure.prbs.align` sends 300 bits of PRBS7 and receives them 13 bits late, with five received bits inverted (`tests/test_measure.py`, `test_align_counts_injected_errors_at_latency`).

## 2. Failure

The first version ranked latencies by error ratio. It returned latency 140 with 2 errors over 160 bits instead of latency 13 with 5 errors over 287 bits.

## 3. Cause

PRBS7 repeats every 127 bits, so latencies 13 and 140 compare the same bit pairs where they overlap. The shorter overlap left out three of the bits in error and so had the lower ratio. Any stream longer than about two periods can hit this, and a lane that carries more bits than the present 200 UI would report too few errors.

## 4. Fix

Each received bit that a latency leaves out of the comparison now counts as half an error, the rate of a guess, and the lowest total wins. The true latency then beats its aliases whenever its error ratio is below one half, and the errors returned are still counted over the overlap only.
