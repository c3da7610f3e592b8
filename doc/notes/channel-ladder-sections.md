# Channel: too few sections for the lossy delay

The first ladder put 100 to 150 ps of the flight time into the lossy section and used 8 sections. A numpy ABCD model of the ladder, driven by the 62.5 ps test pulse of the channel bench, put its pulse response 7.5 % (100 ps) and 13 % (150 ps) of the peak away from the distributed line with the same constants, against the 5 % limit of the channel_pulse row. The error grows with the section delay, so the lossy section was cut to 60 ps in 16 sections (3.75 ps each) and the remaining 340 ps went into the lossless T line.

The table below lists the pulse error of the numpy model for each split.

| Lossy delay | 8 sections | 16 sections |
|---|---|---|
| 60 ps | 3.2 % | 1.5 % |
| 100 ps | 7.5 % | 3.4 % |
| 150 ps | 13.2 % | 6.2 % |

A shorter lossy section carries the same series resistance and shunt conductance against less inductance and capacitance, so its own impedance strays further from 50 ohm below 1 GHz. The same numpy model put the distributed 60 ps section plus 340 ps of lossless line within 0.3 % of the peak of a distributed 400 ps line with equal loss, so the split costs little. The channel bench at tt then gave pulse_error_pct = 1.51 from ngspice.
