# Front end: systematic part of the raw slicer offset, and trim coverage

## 1. What was run

The offset bench's table at tt, ss and ff (sixteen seeds, schematic) gave a raw offset whose mean over the 32 slicers was +33.8, +26.2 and +38.4 mV, far above the standard error of about 9 mV. The chain was split with runs that draw no mismatch, and with DC operating points of the CTLE alone that draw it:

- a front end without mismatch (rx_ctle in cal mode, rx_th, two rx_slicer, the bench's clocks and shared rx_vref and rx_bias), codes 120 to 128, three clock cycles a code, tt and ss;
- rx_slicer alone without mismatch, its inputs held by ideal sources at the T/H's common mode, the trip bisected at codes 127, 128 and 129 (tt), and once more with every trim capacitor set to 1 zF;
- DC operating points of the CTLE in cal mode with the bench's draws on the CTLE only, for seeds 1-16 and 1-400, all devices or one pair at a time (tt and ss).

These runs are scratch decks, not benches; their figures below are schematic figures at the corner named.

## 2. Findings

The CTLE adds no systematic offset. Without mismatch its output at the hold edges of cal-mode cycles is -0.03 mV at tt and -0.08 mV at ss. With the bench's draws, the DC shorted levels of the sixteen CTLEs have the bench's own mean, and the tail pair alone carries it:

| CTLE shorted level, DC, cal mode | Seeds 1-16 | Seeds 1-400 |
|---|---|---|
| All devices drawn, tt | -27.7 mV mean, 32.0 mV sigma | -1.5 mV mean (standard error 1.7), 34.1 mV sigma |
| Tail pair alone, tt | -27.1 mV mean | -1.3 mV mean (1.5), 29.8 mV sigma |
| Input pair alone, tt | -0.6 mV mean | -0.2 mV mean (0.8), 14.9 mV sigma |
| All devices drawn, ss | -20.6 mV mean, 26.5 mV sigma | -1.2 mV mean (1.4), 27.0 mV sigma |

Over seeds 1-16 the drawn threshold of Ntail_n averages +8.8 mV and that of Ntail_p -6.4 mV, a difference of 15.2 mV against a standard error of 4.2 mV for sixteen seeds; over 400 seeds both average within 1.1 mV of zero. The +30 mV of the table is therefore a property of the sixteen draws, not of the circuit, and the raw offset's mean over sixteen seeds carries it at every corner. The tail pair is the largest single source of raw offset: 30 mV sigma at the CTLE output at tt, about 1.75 mV for each millivolt of tail mismatch.

The circuit's own systematic offset sits in the slicer's trim. The front end without mismatch trips between codes 125 and 126 in cal mode at tt and at ss, where code 127.5 would be no offset. The slicer alone trips at +3.6 to +4.1 mV at code 127, +5.9 to +6.4 mV at code 128 and +9.2 to +9.7 mV at code 129, so the middle of its trim lies 5.0 mV above zero at tt, about 1.8 codes of 2.8 mV; code 128 adds half a code by construction. With the trim capacitors at 1 zF the same slicer trips at -0.2 to -0.6 mV, so the shift comes with the trim network and not with the input pair, the latch or the set-reset latch. The offset bench's fit of its start points finds the same shared part in the sixteen seeds (start_shared_mv, section 3): +7.1 mV at tt, +6.2 mV at ss and +6.5 mV at ff at the CTLE output, against about +7 mV from 2.5 codes of 2.87 mV in the run without mismatch.

This shift is trimmed out by the offset calibration like any other offset: with cal high both CTLE inputs sit at Vref, so Vref training does not reach it. It costs its own size of trim range on one side, 4.5 mV of the 219 mV at ss with doubled wire loads (2 %). It was not removed here: which part of the plate network makes it is not yet known, and a change to rx_slicer would reopen the dac bench's range, step and decision rows.

The CTLE's DC transfer, taken for every copy by the offset bench, also shows how far its output reaches. Its gain falls from 0.88 near Vref to 0.7 at 160 mV above it at tt, and the differential output peaks at 133 mV about 280 mV above Vref at the pad, 115 mV at ss, beyond which it falls again. Seed 3, whose tail pair draws the largest offset, peaks 145 mV above its shorted level at tt, so its sn slicer's raw offset of 126 mV lies close to the largest that the bench can reach through the pad.

## 3. Bench figures

The offset bench now prints the mean and sample sigma of the 32 raw offsets (raw_mean_mv, raw_sigma_mv), the mean shorted level (shorted_mean_mv) and the shared part of its start-point fit (start_shared_mv). The runs (schematic, run folders under build/offset/) gave:

| Figure, sixteen seeds | tt | ss | ff | ss, wire loads doubled |
|---|---|---|---|---|
| raw_mean_mv | 33.8 | 26.2 | 38.6 | 24.6 |
| raw_sigma_mv | 36.5 | 32.8 | 39.2 | 32.9 |
| shorted_mean_mv | -27.7 | -20.6 | -32.1 | -20.6 |
| start_shared_mv | 7.1 | 6.2 | 6.5 | 4.5 |
| Run folder | new-tt | new-ss | new-ff | new-ss-w2 |

## 4. Trim coverage at ss with doubled wire loads

The trim must hold the raw offset and the DFE taps of the long-reach channel together. The sum is taken at the CTLE output, where the raw offset and the trim range are measured.

| Term | Value | Source |
|---|---|---|
| abs(mean) of the raw offset | 24.6 mV | offset bench, ss, cwire 0.3 fF (build/offset/new-ss-w2), schematic |
| 3.5 sigma of the raw offset | 115.3 mV | same run, sigma 32.9 mV |
| h1 of the long-reach channel | 80 mV | plan estimate (architecture sections 5 and 13), not a run |
| h2 of the long-reach channel | 25 mV | plan estimate (architecture section 13), not a run |
| Sum | 245.2 mV | |
| Trim range above / below code 128 | 219.1 / 221.5 mV | dac bench, ss, cwire 0.3 fF (README section 6, wire-load run), schematic |

On these figures the trim falls 26 mV short of the long-reach need. Two of the terms are soft. The sixteen-seed mean carries the tail pair's draw of section 2; with the 400-seed CTLE mean of about -1 mV and the slicer's own +4.5 to +7 mV, a large population's mean is about +6 mV, which brings the sum to about 227 mV, still 8 mV short. The taps are the plan's budget: no transistor run of the long-reach channel exists yet, and the plan's AMI peak-distortion eyes at ss (57, 107 and 131 mV with no tap, one and two) point to about 25 mV of h1 and 12 mV of h2 at the decision, which would bring the sum to about 180 mV. The sigma is the firm term: 32.9 mV against the plan's 25-30 mV, and at tt the CTLE's tail pair alone gives 29.8 mV of the CTLE's 34.1 mV over 400 seeds (section 2). A tail pair with less transconductance for its current would cut the need more than any change to the trim; it was not tried here.
