# sampler: dac bench readout and pairing errors

## 1. What was run

The first dac bench searched codes 0 and 255 together on the two slicers of one rx_phase, one trial of each in turn, and read each decision at a pause about 105 ps after the hold edge (schematic, tt and ss).

## 2. Failure

At ss the 5 mV decision check after the code-0 search left the slicer at 0, although the sample stood 6.4 mV above the trip point that the search had found. In other runs a slicer output was still between the rails at the pause, and the waveform written after the pauses had repeated time points.

## 3. Cause

Each trial of code 0 followed a cycle 500 mV away, at the trip point of code 255. A staircase deck with only nearby levels between trials put the code-0 trip point about 3 mV higher, at -260 mV against -263 mV, so the search had found a trip point that only holds after a far-off cycle. The output between the rails came from samples within a fraction of a millivolt of the trip point, which resolve late. ngspice writes the time point of a stop twice.

## 4. Fix

The searched pairs are neighbouring codes, so a slicer's previous cycle is always near its own trip point, and the 5 mV check starts from a cycle 30 mV away. The pause now comes just after the next precharge has begun, when the set-reset latches hold settled decisions, and the new input still has 90 ps to settle before the hold edge. An output still between the rails at the pause fails the bench, and repeated time points are dropped before any measurement.
