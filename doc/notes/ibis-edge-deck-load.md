# ibis: edge deck lighter than the write path

## 1. What was run

The edge decks of the ibis bench (`make ibis`, schematic) drove tx_ser41 and tx_sst from four clk_buf copies, with s0..s3 from 50 ohm PWL sources. s1..s3 took each new level 55 ps after their window opened at the sources, and the pad edges were recorded from the ck90 source edge, which launches window 1.

## 2. Failure

The deck did not load the clocks as tx_top does. There ck_0..ck_3 also drive the retiming flops of tx_mux84, and ck_0 drives clk_div2. The serialiser inputs also came from ideal sources rather than from the retiming flops of tx_mux84, which launch each stream half a clock period before its window.

## 3. Fix

The edge decks now instantiate tx_top with its own clock buffers, divider, mux and serialiser. A word reaches t0..t7 through kit flip-flops (DFFHQNx1) and buffers on clk2, as in the lane, and the reset is released through a kit buffer. t1..t7 carry the same bit in every word, so they share one flop and buffer. The record still starts at the ck90 source edge before the pad crosses its mid level.

The table below compares the delay from the ck90 source edge to the pad's mid-level crossing and the 20-80 % ramp time of each edge, before and after the fix. The "before" figures come from the ibis runs in build/ibis. The "after" figures come from benches/ibis.py run by hand at each corner, with the ibis cells, clk_div2 and tx_mux84 from blocks/ and the kit cells, in build/ibis-hand. Both are schematic.

| Corner | Edge, fixture | Crossing before (ps) | Crossing after (ps) | Ramp dt before (ps) | Ramp dt after (ps) |
|---|---|---|---|---|---|
| tt | rising, gnd | 79.2 | 77.3 | 9.398 | 9.397 |
| tt | falling, vddq | 71.0 | 69.9 | 11.079 | 11.034 |
| ss | rising, gnd | 98.1 | 95.4 | 12.397 | 12.392 |
| ss | falling, vddq | 89.5 | 88.1 | 14.497 | 14.455 |
| ff | rising, gnd | 68.1 | 66.3 | 7.493 | 7.513 |
| ff | falling, vddq | 60.5 | 59.5 | 9.307 | 9.335 |

The edges go out 1 to 3 ps earlier, although the clocks carry more load. The ramps move by less than 0.5 %, and the ramp voltages do not change. The whole bench took 119 CPU seconds at tt by hand, against 17 CPU seconds in build/ibis/tt, and most of the difference is the two edge decks.
