# Front end: offset bench costs 15 CPU minutes a corner

## 1. What was run

`signoff sim signoff/gisdq.toml offset --corner tt` and `--corner ss` (schematic), sixteen seeds, with the bench as committed.

## 2. Failure

The bench took 898 CPU seconds at tt and 861 at ss against a budget of 6 CPU minutes a corner; a rerun at tt gave the same figures in 795 seconds, and ff took 825. At tt the calibration deck ran 10 clock cycles in 246 seconds and the trip deck 27 cycles in 683 seconds, about 25 CPU seconds a 250 ps cycle.

## 3. Cause

Each of the sixteen copies holds 248 devices, 214 of them in its two slicers (107 each, trim plates included), and every cycle moves all of them. At the 2 ps step limit (doc/notes/frontend-offset-time-step.md) a cycle takes about 125 time points of 3.3 iterations each. The cost scales with the slicer's device count and with the number of cycles, not with the seeds' offsets.

## 4. Attempts

The first deck, with one seed, used rx_phase and a rx_vref and rx_bias for every copy (506 devices a copy) and ran 46 cycles at 2.9 CPU seconds a cycle. Replacing rx_phase by the T/H, the slicer pair and three clk_buf, with one rx_vref and rx_bias shared by all copies, brought a copy to 320 devices, and the slicer's smaller trim, which came into the tree before the runs above, to 248. Searching the sp and sn trips of a seed as one pair, in which every decision narrows both brackets, and narrower spans brought the run from 46 to 35-37 cycles. Gear integration at a 5 ps limit cost about half as much a cycle with one seed but stalls with sixteen. Sixteen seeds therefore stay about 2.5 times over the budget; six seeds would fit it.
