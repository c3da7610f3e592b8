# sampler: DFE mux select path missed 25 ps at ss

## 1. What was run

A deck drove the select input of rx_dfe_mux from the output of a second rx_dfe_mux, loaded its d with the select input of a third and a kit inverter (INVx1_ASAP7_75t_R) for the retime input, held the latch transparent and measured sel to d at mid-rail (schematic, tt, ss, ff).

## 2. Failure

The first mux, a pass-gate select followed by the latch gate and two inverters, took 24.9 ps at ss. Larger output inverters made it no faster (25.0 ps on the falling edge).

## 3. Cause

The select gates and the latch gate are in series, and the data inverters behind the slicer outputs had 2 fins to drive both pass gates, the wire and the gate of the output inverter. A larger output stage only moved the load onto that weak driver and onto the select net.

## 4. Fix

The data are inverted before the select gates by 4-fin and 6-fin inverters, and one output inverter gives d, so the select path is two pass gates and one inverter. The same deck then gave 15.1 ps at tt, 20.5 ps at ss and 12.1 ps at ff.
