# Front end: offset bench reads a slicer still regenerating

## 1. What was run

`signoff sim -j 1 signoff/gisdq.toml offset --corner ss --at cwire=0.3e-15` (schematic, sixteen seeds), the offset bench at the slow corner with every wire load doubled.

## 2. Failure

The calibration stopped with "slicer sp of seed 12 output at 0.185 V, not a logic level". The same run with the hold reset held off stopped in the same way (build/reset-offset-ss-w2-noreset), so the reset was not the cause.

## 3. Cause

The bench reads every slicer 140 ps after its ck source starts to fall, which at ss with doubled loads is about 85 ps after the slicer clock and about 12 ps after a 5 mV decision. The last steps of each binary search leave a few hundred microvolts at the slicer input, and a StrongARM takes roughly one regeneration time constant longer for every factor e less input, so such a slicer is still between the rails at the read.

## 4. Fix

A cycle in which any slicer reads between 0.2 and 0.8 vdd is read once more 40 ps later (RESOLVE_AFTER in benches/offset.py), when the set-reset latch has settled as the mux latch would see it, and only a slicer still undecided then stops the bench. Cycles that decide in time are read as before. The run above then gave a residual of 2.54 mV (raw 105.7 mV) in 937 CPU seconds (build/offset-ss-w2).
