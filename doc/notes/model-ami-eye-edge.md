# Model: AMI eye open at the UI boundary

The lane compared the transistor eye with the eye of the AMI_GetWave output conditioned on the previous bit. That output already carries the threshold that the previous decision selected, so conditioning took the threshold out a second time, and an H1 far from the channel's still showed a full eye. On the tt lane (build/lane-tt) with h1_source code and h1_code -60 (h1 = -122.7 mV) the conditioned eye stayed at 273.7 mV, the same as with the right H1.

The eye is now taken unconditioned, at the decision, and a wrong decision against the sent bits fails the measurement. A second fault then showed. The eye window's last phase, +0.5 UI, lies at the boundary where the next UI's threshold is applied, so with the wrong H1 a 192 mV opening 0.007 UI wide appeared at the window's edge. The window now stops one phase short of +0.5 UI (end_phase of measure/eye.read_eye). With both fixes the wrong H1 gives 44.6 mV and 0.35 UI, and the right one gives 273.4 mV and 0.910 UI at tt (model), against the transistor eye of 267.8 mV and 0.974 UI (schematic). tests/test_ami_eye.py holds both cases on a synthetic pulse.
