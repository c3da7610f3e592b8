# sampler: slicer kickback on the hold node exceeded its budget

## 1. What was run

A deck drove rx_th from a 200 ohm source at zero differential input, with the slicer under test at code 128 and its partner slicer at code 0 or 255, and recorded the largest change of the held differential voltage after the second slicer clock edge (schematic, tt).

## 2. Failure

The held differential moved by up to 6.0 mV with the partner at code 0 and 5.3 mV with it at code 255, against the 3 mV budget for kickback.

## 3. Cause

The 4-fin input devices couple their drains onto 5 fF hold capacitors. The partner at an end code decides at once, so its integration nodes fall at different times while the slicer under test, near its own threshold, is still integrating.

## 4. Fix

The hold capacitors stay at 5 fF. In the dac bench (schematic, tt), with the slicer under test at code 128 on its trip point and the partner at code 0 or 255, the binary-plate slicer with 4-fin inputs and no neutralisation moved the held difference by 5.4 mV. A neutralising capacitor from each integration node to the opposite input brought this to 2.6 mV at 0.1 fF, while 0.13 fF gave 5.0 mV and 0.2 fF gave 10.5 mV, so a linear capacitor cancels the coupling only in part, which points to a drain-gate capacitance that changes as the integration nodes fall. With 0.1 fF the ss corner still gave 3.6 mV. The input pair therefore has 3 fins, which also gives the trim more range for the same plates, and 0.075 fF neutralising capacitors. The dac bench then gave 2.0 mV at tt, 2.2 mV at ss and 1.5 mV at ff (signoff sim dac, schematic). The threshold shift that the kick causes in the slicer under test is still not measured on its own; it is part of the trip points that the dac bench reads.
