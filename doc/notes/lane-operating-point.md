# Lane deck finds no operating point

The first whole-lane deck spent about five minutes in gmin and source stepping
and then stopped with "Transient op failed, timestep too small". ngspice named
the internal drain nodes of the rx_th dummies as singular, and the kit
flip-flops (DFFHQNx1_ASAP7_75t_R) have no DC operating point of their own
either. A 1 Gohm shunt on every node (`.option rshunt`) did not help.

Fix: the lane transient starts from zero with `uic`. The clock sources start
in agreement (ck180 and ck270 high at time zero), so the transmitter's dynamic
flops see a consistent clock from the first edge, and the measurement windows
open only after reset release and a pipeline fill.
