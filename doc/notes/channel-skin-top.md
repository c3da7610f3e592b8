# Channel: skin network turned inductive near its top corner

The skin branches were first placed one a decade from 1 MHz to 100 GHz with nothing above. The distributed form with the same band limits showed the skin reactance 20 % above the skin resistance at 4 GHz and 29 % above it at 8 GHz, where the two should be equal. The missing branches above 100 GHz would be resistive there, while the branches that remain are all inductive below their corners. Checked against a pure sqrt(f) law above 1 MHz, the numpy ABCD model of that ladder gave 8.1 % pulse error.

A plain resistor (R_skin_top) now sits beside the branches and stands for all skin branches above f_skin_high, which are resistive at any frequency the lane reaches. With it the series impedance of the ladder stays within 2.6 % of the distributed form from 0.1 to 16 GHz (11 % without it), and the reference in benches/channel_post.py is the pure law above f_skin_low. The channel bench at tt gives pulse_error_pct = 1.51, and the test test_skin_follows_square_root holds the reference's skin resistance and reactance to r_skin*sqrt(f/1 GHz) within 2 % at 4 and 16 GHz.

Adding faster branches instead was rejected, because their corners above 100 GHz give time constants under 1 ps, which are stiff against the 1 ps step of the lane.
