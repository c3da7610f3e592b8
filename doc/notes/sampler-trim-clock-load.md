# sampler: trim plates on the slicer clock stalled its edge at ss

## 1. What was run

The unit-cell trim first took its plate waveforms straight from the slicer clock through the cell pass gates. The hand bench drove two slicers from the rx_phase clock inverters (16 and 12 fins) and bisected the threshold (schematic, tt, ss, ff).

## 2. Failure

At ss code 128 read +60 mV and codes 0 and 255 read -205 mV and +339 mV. The slicer clock rose to only 0.61 V within 90 ps of its edge.

## 3. Cause

Thirteen plates a slicer hung on the clock through their pass gates, about 7 fF each, so the two slicers loaded the clock inverter with several times the tail and precharge gates it was sized for. The slow edge also delayed the decision past the point where the bench read q.

## 4. Fix

Each slicer now has its own plate clocks, clkb (one inverter from clk) for falling plates and clkup (two inverters) for rising ones, so the slicer clock sees only the tail, the precharge devices and one inverter input.
