# lane: threshold search after training left wide brackets

## 1. What was run

The threshold search of benches/lane.py on the receiver front end (rx_top without retiming, demux and divider) at tt with mismatch at seed 1, on the first-cut slicer, with cal = 0 and the pad driven through 50 ohm. The offset codes were the trip codes of the same deck (129 to 151) and H1 was 0. Each phase gets its own pad level for the unit interval before its hold edge, and the slicer outputs decide the next level in ngspice's control language (schematic).

## 2. Failure

The first version bisected each slicer's pad level about the Vref of the bias point. Six slicers ended with brackets of 0.4 to 1.3 mV at the CTLE output, but phase 0 ended at 14.6 mV and one slicer of phase 1 at 5.8 mV. Two later versions aimed at the middle of the bracket in CTLE output volts through a map from level to CTLE output. With the map corrected by each phase's last sample the levels swung by 20 to 40 mV from step to step and the brackets stayed 2 to 15 mV wide. With a fixed map taken from two calibration steps the search stalled above the threshold and the brackets stayed 3 to 8 mV wide.

## 3. Cause

Two effects moved the CTLE samples away from what the levels predicted. Vref still drifts by a few millivolts after the start under uic (see the note on the window bench's front end), so a level set against the bias point's Vref did not stay where it was set. And each phase's sample carries ISI from its neighbours' levels, which the CTLE peaking raises to about 0.4 of the static gain for a level set 52 ps before the hold edge. One sample taken just after a large step of the neighbour landed 12 mV below its static value, and its decision fixed a bracket bound on the wrong side of the threshold. A map corrected by such samples fed the ISI back into the next level, and the calibration steps of the fixed map carried the same ISI.

## 4. Fix

The pad is now set against the present Vref at each stop, the bracket bounds are kept in pad level, and three equal decisions in a row widen the opposite bound by 4 mV, which frees a bound fixed by a disturbed sample. The threshold is taken from the CTLE output as measured at each hold edge, less the CTLE output with the pad at Vref, which a straight-line fit of the later samples gives. On the same deck all eight brackets closed to 0.6 to 2.0 mV within the first ten steps, with thresholds of -3.5 to +0.2 mV, and the search now stops after ten steps. With the 103-device slicer the lane's own threshold search ended with brackets of at most 2.2 mV at tt and 1.4 mV at ss, and thresholds of -3.6 to -0.1 mV at tt and -2.6 to 0.0 mV at ss (signoff sim lane, schematic).
