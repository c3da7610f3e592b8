# sampler: hold reset shorted the new sample with doubled wire loads

## 1. What was run

The wire-load run sets every local wire load to 0.3 fF (`--at cwire=0.3e-15`). A hand deck built from the dac bench's rx_phase deck (clk_buf clocks, the CTLE output resistance and common mode of the same corner, 1 ps step limit) bisected codes 0 and 255 of sp to 0.5 mV, timed 5 mV decisions from the rising slicer clock to q at vdd/2, and timed late_b and the reset in every cycle (schematic, tt, ss and ff at 0.15, 0.3 and 0.45 fF, about 80 CPU seconds a run, runs in build/reset-deck). Chains were screened with the same deck at ±50 mV without the search, six cycles in about 17 CPU seconds. The last chain was run through the dac, window, offset and lane benches.

Times in this note are taken from the rising slicer clock. The start margin is the time from the 5 mV decision to late_b falling through vdd/2. The end margin is the time from late_b rising through vdd/2 to the next hold edge.

## 2. Failure

At ss with doubled loads the dac bench found code 0 beyond its ±420 mV reach, the window bench gave 17 decision errors in 32, and the lane's threshold search failed. The nine-stage chain gave the timing below in the hand deck (build/reset-deck/base-*). The ss decisions with doubled and tripled loads come from a copy whose reset never fires (build/reset-deck/noreset-*).

| Corner, wire load | Decision, ps | late_b falls, ps | Start margin, ps | End margin, ps |
|---|---|---|---|---|
| tt, 0.15 fF | 44.6 | 60.3 | 15.7 | 42.0 |
| ss, 0.15 fF | 61.8 | 88.5 | 26.7 | 8.8 |
| ff, 0.15 fF | 32.9 | 43.6 | 10.7 | 62.7 |
| tt, 0.3 fF | 51.0 | 88.3 | 37.3 | 10.4 |
| ss, 0.3 fF | 72.7 | 133.4 | after ck rises | −41.2 |
| ff, 0.3 fF | 37.3 | 61.3 | 24.1 | 42.7 |
| ss, 0.45 fF | 84.3 | 178.4 | after ck rises | −89.1 |

At ss with 0.3 fF, late_b was still low at the next hold edge, so the reset rose to the rail at the hold edge and shorted the new sample.

## 3. Cause

The chain passed the falling slicer clock as slowly as the rising one, so late_b returned high a full chain delay after the track began. Its nine 1-fin RVT stages had the wire load as about half of each node's capacitance. Each 0.15 fF therefore added 28 ps at tt and 45 ps at ss to the chain, against 6 to 11 ps to the decision.

The reset has a narrow window at ss with doubled loads. The slicer clock rises 29.5 ps after the hold edge and ck rises about 95 ps after the slicer clock, so the reset must start between 83 ps (10 ps after the decision) and about 90 ps, in time to reach vdd/2 before ck rises. The dac bench needs a reset edge in every cycle, because the reset closes its kickback window. At tt the same chain must exceed 54.5 ps, so from tt to ss with doubled loads its delay may grow by a factor of about 1.65 at most, no more than the decision's own factor of 1.64.

## 4. Attempts

The screen compared skewed three-stage chains, each with a 1-fin device on the slow edge and a larger LVT device on the fast edge, whose gate loads the stage before it. The table gives the time at which late_b falls (quick screen; the last row from the full runs).

| Slow device, fast fins | ff 0.15 fF, ps | tt 0.15 fF, ps | ss 0.15 fF, ps | ss 0.3 fF, ps | ss 0.3 / tt 0.15 |
|---|---|---|---|---|---|
| RVT, 10 | 45.4 | 58.5 | 83.9 | 101.2 | 1.73 |
| LVT, 8 | 32.3 | 40.6 | 57.5 | 70.5 | 1.74 |
| SRAM, 4 | 37.3 | 51.0 | 75.5 | 99.5 | 1.95 |
| SLVT, 10 | 31.5 | 38.5 | 53.9 | 64.6 | 1.68 |
| SLVT, 16 | 43.5 | 52.6 | 73.1 | 84.4 | 1.60 |
| SLVT, 4, 20 and 20 | 46.9 | 56.1 | 75.9 | 86.5 | 1.54 |
| SLVT, 4 and 36, then a 36/4 inverter | 48.9 | 58.6 | 76.0 | 83.5 | 1.42 |
| 5 mV decision | 32.8 | 44.5 | 61.5 | 72.8 | 1.64 |

SLVT on the slow edge spreads least over the corners, and heavier gate loads make the wire load a smaller share of each node.

Three chains were carried through the benches. The dac runs of the first two were made in the same build/reset-dac-* folders as the last and were overwritten by it.

1. RVT, 10 fins, three stages. The hand deck gave start margins of 12.7 ps or more and end margins of 89.8 ps or more at tt, ss and ff with 0.15 and 0.3 fF and at tt and ff with 0.45 fF (build/reset-deck/final-*). At ss with 0.3 fF, late_b fell at 101.4 ps, after ck had risen, so the reset no longer fired. The dac bench there stopped at its kickback measurement with "no release after the evaluate edge". At ff with 0.15 fF it stopped with a timestep too small at ck0.
2. SLVT with 4, 20 and 20 fins. The start margin was 11.7 ps at tt and 14.6 ps at ss (build/reset-deck/final2-*). late_b fell through the 1-fin SLVT device of the last stage into the 4-fin reset PMOS, so at ss with 0.3 fF the reset peaked at 0.26 to 0.32 V, below vdd/2, and the dac bench stopped as in attempt 1. The dac bench at tt stopped with a timestep too small at ck0 at 0.555 ns. The hand deck reproduced that stop at the bench's 4 ps step limit and ran through at 1 ps.
3. SLVT with 4 and 36 fins, then an inverter with a 36-fin NMOS. This chain was kept (section 5).

## 5. Fix

The chain has two skewed stages and one inverter. xdelay1 has a 1-fin SLVT NMOS and a 4-fin LVT PMOS, so the slicer clock carries little extra load. xdelay2 has a 1-fin SLVT PMOS and a 36-fin LVT NMOS. xlate_b is an LVT inverter with a 36-fin NMOS and a 4-fin PMOS. The 36-fin gates set the delay of the slow edges, and the strong NMOS of xlate_b pulls late_b down sharply into the reset gate. The chain has 6 devices against 18 before. The hand deck gave the timing below (build/reset-deck/final3-*). The reset delay is the time from late_b falling through vdd/2 to the reset reaching vdd/2, and the reset lead the time from there to ck rising. The late_b recovery is the time from the slicer clock falling through vdd/2 to late_b rising through vdd/2. The reset delay and late_b recovery come from a later run of a deck built the same way on the same netlist (build/mend-phase/CORNER-LOAD, schematic, 88 to 100 CPU seconds a run), which repeated the other columns within 0.05 ps. Each figure is the worst of 30 cycles.

| Corner, wire load | Decision, ps | late_b falls, ps | Start margin, ps | Reset delay, ps | Reset lead, ps | late_b recovery, ps | End margin, ps |
|---|---|---|---|---|---|---|---|
| tt, 0.15 fF | 44.5 | 58.6 | 14.0 | 4.8 | 40.6 | 18.6 | 86.7 |
| ss, 0.15 fF | 61.5 | 76.0 | 14.5 | 6.3 | 14.3 | 22.7 | 77.2 |
| ff, 0.15 fF | 32.8 | 48.9 | 16.1 | 3.7 | 55.2 | 14.6 | 93.8 |
| tt, 0.3 fF | 51.1 | 63.3 | 12.2 | 5.6 | 33.0 | 20.6 | 82.9 |
| ss, 0.3 fF | 72.8 | 83.5 | 10.8 | 7.6 | 2.8 | 24.8 | 73.3 |
| ff, 0.3 fF | 37.4 | 52.0 | 14.7 | 4.2 | 50.1 | 15.9 | 91.1 |
| tt, 0.45 fF | 58.3 | 68.0 | 9.7 | 6.3 | 25.7 | 22.5 | 79.5 |
| ss, 0.45 fF | 84.2 | 91.0 | 6.8 | none | none | 26.5 | 70.6 |
| ff, 0.45 fF | 42.1 | 55.2 | 13.1 | 4.7 | 45.2 | 17.2 | 88.5 |

With 0.45 fF the start margin falls to 9.7 ps at tt. At ss, late_b falls 0.7 ps before ck rises, so the reset stays below vdd/2 and barely shorts the hold pair. The 10 ps start margin cannot be held there together with a reset that reaches vdd/2 at 0.3 fF, because the decision ends 116 ps after the hold edge, 9 ps before ck rises. At ss with 0.3 fF the reset reaches vdd/2 7.6 ps after late_b falls and only 2.8 ps before ck rises. The spread of the chain delay under device mismatch was not measured.

The benches gave the figures below (schematic, `signoff sim signoff/gisdq.toml BENCH --corner C`, runs in build/reset-BENCH-CORNER, ss-w2 with `--at cwire=0.3e-15`). Every dac row was met at the four corner loads.

| Figure | tt | ss | ff | ss, 0.3 fF |
|---|---|---|---|---|
| range_pos_mv | 298.3 | 290.5 | 292.1 | 219.1 |
| range_neg_mv | 300.6 | 292.0 | 294.1 | 221.5 |
| step_max_mv | 3.34 | 2.70 | 3.56 | 2.04 |
| decision_time_code255_ps | 44.2 | 61.6 | 33.1 | 72.9 |
| kickback_mv | 1.66 | 1.96 | 1.18 | 1.55 |
| window decision_errors | not run | 0 | 0 | 0 |
| window_min_ps | not run | 183.1 | 211.5 | 190.5 |

Before the change window_min_ps was 182.7 ps at ss and 211.9 ps at ff.

The lane at ss with 0.3 fF (build/reset-lane-ss-w2, 1004 CPU seconds) read 144 bits with no error, with a read eye of 248.0 mV and 0.97 UI. It wrote 136 bits with one error, and its write eye was closed (−8.4 mV, 0 UI). The write path holds no rx_phase, so that miss does not come from the reset, and it is not treated in this note.

The offset bench at ss with 0.3 fF still stops in its calibration with "slicer sp of seed 12 output at 0.185 V, not a logic level" (build/reset-offset-ss-w2). It stops the same way with a copy whose reset never fires (build/reset-offset-ss-w2-noreset). The offset deck has no rx_phase and ties the T/H reset low, so this stop does not come from the reset. Its slicers are read 140 ps after the clock source edge, about 85 ps after the slicer clock at this corner, which leaves about 12 ps beyond a 5 mV decision for a sample within one code step of its trip point.
