# sampler: trim range and decision time lost to doubled wire loads

## 1. What was run

The dac bench through `signoff sim signoff/gisdq.toml dac` at tt, ss and ff, at the nominal 0.15 fF and with `--at cwire=0.3e-15` (schematic, runs in build/slicer-base-*). Single changes were then screened with a hand deck built from the dac bench's own rx_phase deck, with a fixed 0.45 V common mode behind 150 ohm, bisecting codes 0, 128 and 255 to 0.5 mV and timing a 5 mV decision at codes 0 and 255 (about 40 CPU seconds a corner). The candidate kept was run through the dac bench at all six corner loads (build/slicer-a1-*).

## 2. Failure

The table below gives the dac bench before the change. The positive range missed its 200 mV row at tt and ff with doubled loads.

| Figure | tt | ss | ff | tt doubled | ss doubled | ff doubled |
|---|---|---|---|---|---|---|
| range_pos_mv | 262.4 | 258.7 | 253.2 | 199.6 | 190.9 | 199.9 |
| range_neg_mv | 264.1 | 260.6 | 256.1 | 202.1 | 193.5 | 201.9 |
| step_max_mv | 2.36 | 2.43 | 3.09 | 1.96 | 2.05 | 2.12 |
| decision_time_code255_ps | 47.6 | 66.8 | 35.6 | 56.1 | 80.3 | 41.3 |
| kickback_mv | 1.98 | 2.22 | 1.40 | 1.59 | 1.73 | 1.11 |

At ss with doubled loads the bench stopped at its first search, with code 0 still on one side at -420 mV. There the hold reset of rx_phase fires for about 40 ps from the hold edge and shorts the sample: the nine-stage reset chain ends about 150 ps after the slicer clock falls, longer than the track phase. At nominal load it ends 15 ps before the hold edge. The ss figures with doubled loads in this note therefore come from a copy of the tree whose reset chain nets carry 0.15 fF (base) or 0.1 fF (candidate), so that the reset falls after the decision and clears the hold edge (build/slicer-chain-base-w2-ss, build/slicer-a1-chain01-w2-ss). Decision time is timed from the slicer clock and does not depend on the chain.

## 3. Cause

The rising plates follow the slicer clock through the transmission gate, and the falling plates follow the 8-fin inverter. At tt both plate clocks had made only 50 to 60 % of their swing when the latch engaged, so half of each kick came too late to count. Doubled loads add cwire on every plate fin and on the integration nodes, which slows the plates further and cuts the range by a quarter. The integration node capacitance is mostly trim, so a larger unit capacitor gains less than its own ratio and slows the decision.

## 4. Attempts

Plate clocks are given as fall inverter PMOS/NMOS fins and rise gate fins. The screen at ss with doubled loads (positive and negative range, decision time at codes 0 and 255) gave the following, against 192.3 and 189.7 mV and 79.3 and 80.3 ps for the present slicer.

| Change | Range, mV | Decision, ps |
|---|---|---|
| unit 7 aF, pads to 224 aF a fin | 216.9, 212.6 | 83.1, 83.5 |
| unit 8 aF, pads to 256 aF a fin | 241.0, 234.5 | 86.4, 86.9 |
| tail 10 fins | 184.3, 181.8 | 77.0, 76.9 |
| tail 12 fins | 178.8, 177.3 | 74.5, 75.2 |
| integration precharge 3 fins | 195.7, 192.7 | 79.7, 79.5 |
| latch 3 fins a device | 191.0, 188.9 | 77.5, 78.1 |
| plate clocks 12/9 and 12 fins | 226.0, 221.0 | 80.1, 80.5 |
| plate clocks 16/12 and 16 fins | 249.9, 243.9 | 79.5, 81.7 |
| plate clocks 16/12 and 16, tail 12 | 224.1, 219.6 | 73.9, 74.7 |
| plate clocks 16/12 and 16, tail 12, latch 3 | 223.0, 218.1 | 71.7, 72.7 |

The plate clocks buy range without slowing the decision, the tail buys speed for range, and the latch buys 2 ps at no cost in range. The last row was carried through the dac bench.

## 5. Fix

The fall inverter has 16 PMOS and 12 NMOS fins and the rise transmission gate 16 fins a device, the tail 12 fins and the latch 3 fins a device. The unit capacitor stays at 6 aF, so the plates keep 192 aF a fin. The slicer still has 103 devices. The dac bench then gave the figures below (schematic; ss doubled from the copy with the 0.1 fF reset chain).

| Figure | tt | ss | ff | tt doubled | ss doubled | ff doubled |
|---|---|---|---|---|---|---|
| range_pos_mv | 299.6 | 291.6 | 293.6 | 231.2 | 219.7 | 225.8 |
| range_neg_mv | 301.9 | 293.1 | 295.3 | 233.9 | 222.4 | 228.8 |
| step_max_mv | 3.05 | 2.70 | 3.04 | 2.44 | 2.19 | 2.63 |
| step_min_mv | 0.64 | 0.69 | 1.26 | 1.05 | 1.06 | 1.17 |
| decision_time_code0_ps | 42.7 | 60.4 | 32.2 | 50.4 | 71.9 | 36.9 |
| decision_time_code255_ps | 44.2 | 61.6 | 33.2 | 51.3 | 73.0 | 37.3 |
| kickback_mv | 1.68 | 1.97 | 1.20 | 1.35 | 1.55 | 0.98 |

The larger plate clocks load the slicer clock. In the hand deck at nominal load its rising edge comes 4 ps later at tt and 6 ps later at ss, and at ss the rx_phase hold reset narrows from 16 to 6 ps, and its chain ends 7 ps before the next hold edge instead of 15 ps. With the present reset chain, the ss corner with doubled loads still fails in the dac bench as in section 2.

The slicer clock and the precharge were later timed in every cycle with the rx_phase deck of doc/notes/sampler-reset-wireload.md on the present netlist, with its three-stage reset chain (schematic, build/mend-phase/CORNER-LOAD, 30 cycles a run). xslicer_ck drives about 114 gate fins of the two slicers, the mux and the reset chain (fanout 4.1), and the rising plates of both slicers through their transmission gates. The rise is timed from 20 to 80 % of vdd and from ck_b to the slicer clock at vdd/2. The precharge columns give the time from the slicer clock falling through vdd/2 until the last latch or integration node of either slicer is back within 10 % of vdd. The table gives the worst cycle, and the last column the shortest time the slicer clock stays low.

| Corner, wire load | Rise 20-80 %, ps | ck_b to slicer clock, ps | Latch nodes, ps | Integration nodes, ps | Clock low, ps |
|---|---|---|---|---|---|
| tt, 0.15 fF | 26.7 | 19.8 | 25.6 | 32.4 | 125.5 |
| ss, 0.15 fF | 39.3 | 26.2 | 36.8 | 49.6 | 126.4 |
| ff, 0.15 fF | 20.5 | 16.3 | 18.6 | 22.6 | 125.1 |
| tt, 0.3 fF | 30.3 | 21.9 | 29.3 | 36.2 | 125.9 |
| ss, 0.3 fF | 45.0 | 29.1 | 42.3 | 56.0 | 127.5 |
| ff, 0.3 fF | 22.9 | 17.7 | 21.1 | 24.7 | 125.2 |
| tt, 0.45 fF | 33.9 | 23.8 | 33.1 | 39.9 | 126.3 |
| ss, 0.45 fF | 50.6 | 31.6 | 47.6 | 62.0 | 128.7 |
| ff, 0.45 fF | 25.3 | 19.0 | 23.7 | 26.8 | 125.3 |

At ss with 0.3 fF the 3-fin latch takes 42 ps to recover through its 2-fin precharge devices, and the integration nodes 56 ps, so the precharge ends at least 71 ps before the slicer clock rises again.

The offset bench at tt (`signoff sim ... offset --corner tt`, build/slicer-a1-offset-tt, 837 CPU seconds) gave a residual of 2.99 mV and a raw offset of 126.9 mV with no pinned codes. With the trim-exchange fault applied to the new netlist, the dac bench at tt gave a step of -123.1 mV from code 127 to 128 (build/slicer-a1-fault-tt), so dac_monotonic still fails under it. The fault patch keeps its capacitor values; only its line numbers moved.
