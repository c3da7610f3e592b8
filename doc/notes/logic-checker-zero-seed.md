# prbs_checker: lock on a receiver stuck at 0

The first checker seeded its reference from any seven received bits. A seed of seven zeros predicts zeros for ever, so the checker locked on a receiver whose output was stuck at 0 and counted no errors. Such a stream is easy to reach in training. With a coarse h1 code far below the slicers' range, the sp slicers always decide 1 and the sn slicers always 0, so the unrolled DFE holds its first decision and the receiver puts out a constant word. The coarse sweep would then score such codes as error-free and choose a plateau that holds no data.

PRBS7 never holds seven zeros in a row, so the checker now never starts a trial from a zero seed and stays in its seed state until a word ends in a non-zero seed. The logic bench case checker_stuck_at_zero forces every slicer to code 250 on the tt parameter set (ibis/gisdq_rx_tt.params), so that each decides 0. On a copy with the old checker it reported lock and 0 errors in 256 words; with the fix the checker stays unlocked, counts all 4,096 bits as errors, and locks within 64 words once the codes return to 128. A stream stuck at 1 was never a hazard, because the reference from seven ones predicts a 0 next.
