# sampler: slicer kickback on the hold node exceeds its budget

## 1. What was run

A deck drove rx_th from a 200 ohm source at zero differential input, with the slicer under test at code 128 and its partner slicer at code 0 or 255, and recorded the largest change of the held differential voltage after the second slicer clock edge (schematic, tt).

## 2. Failure

The held differential moved by up to 6.0 mV with the partner at code 0 and 5.3 mV with it at code 255, against the 3 mV budget for kickback.

## 3. Cause

The 4-fin input devices couple their drains onto 5 fF hold capacitors. The partner at an end code decides at once, so its integration nodes fall at different times while the slicer under test, near its own threshold, is still integrating.

## 4. Status

Not fixed. The threshold shift that this causes in the slicer under test was not measured, because the bisection in the same deck lost its vectors (see the bench note) and the rerun was stopped. The hold capacitors can grow to 8 fF within the plan, which would scale the disturbance by 5/8, or cross-coupled neutralising capacitors can be added across the input pair.
