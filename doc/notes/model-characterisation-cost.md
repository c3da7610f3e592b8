# Model: cost of the characterisation

## 1. What was run

benches/model_parameters.py characterise() runs in every lane run, every model bench run and the model bench's fault ctle_ports_exchange, nine times a CI run. The model bench ran at tt on 5d2367a (build/characterise-work/base-tt), then with the predicted brackets of section 3 at tt, ss and ff (build/characterise-work/predict-C) and, after the search was moved into trim_thresholds() with no change to its decisions, once more at tt (build/characterise-work/final-tt), all with `signoff sim model`, schematic. The ss and ff runs are compared with the CI run's model bench (build/signoff/gisdq/spec/model/C), whose decks and parameters at tt equal those of base-tt. The lane ran once at tt (build/characterise-work/lane-tt) against the CI run's build/signoff/gisdq/spec/lane/tt.

Counts of time points and Newton iterations come from the tt decks of base-tt rerun by hand with `rusage` in build/characterise-work/hand, with the kit's BSIM-CMG model loaded from a .spiceinit there; the trim transfer was replayed there as the decisions its log records. CPU seconds are the bench's own. The machine ran four to six other ngspice runs throughout, and the unchanged pulse deck took 15.6 CPU seconds in base-tt and 23.9 in final-tt, so only counts compare exactly.

## 2. Cost before the change

The table below prices each step at tt from the decks of base-tt.

| Step | Deck | Time points | Iterations | CPU s |
|---|---|---|---|---|
| levels | two operating points | | 288 | 2.05 |
| pulse response | 8.1 ns PRBS7 at 3 ps | 3,073 | 8,798 | 15.55 |
| reconnect dip | 0.29 ns at 0.5 ps | 614 | 1,507 | 3.89 |
| trim transfer | 30 decisions of 0.2 ns at 2 ps | 3,600 | 11,915 | 32.71 |
| SST resistance | two operating points | | 509 | 0.04 |
| total | | 7,287 | 23,017 | 54.25 |

A decision costs 120 time points and about 397 iterations at every code. The thirty decisions were 5 for code 128 (64 mV bracket at 2 mV), 6 each for code 0 (200 mV) and code 255, 4 each for the low bits and bit 5, and 5 for bit 6, at 4 mV.

## 3. Change

Code 128 now starts from 32 mV about zero and code 0 from a 64 mV bracket about 300 mV below it, four decisions each. Every later code starts from a 32 mV bracket about its trip point as predicted from the codes already found and the drawn binary weights, three decisions at 4 mV:

- code 255 mirrors code 0 about code 128, 127 steps against 128;
- the low bits (code 159) take 0.9 of their binary share of code 255, since the kick trim is expansive and their shift fell 9 to 13 % short of that share in the CI run at tt, ss and ff;
- each higher bit weighs the bits below it times 2^b / (2^b - 1).

The prediction only places the bracket; the trip point comes from the decisions, and a bracket that misses is widened by the bench's existing rule. Every bracket held at tt, ss and ff, with the trip point within 4 mV of its prediction, so each corner took 20 decisions. The table below gives the trim transfer before and after.

| Corner | Decisions | Time points | Iterations | CPU s before | CPU s after |
|---|---|---|---|---|---|
| tt | 30 to 20 | 3,600 to 2,400 | 11,915 to 7,945 | 32.71 (base-tt) | 26.21 (final-tt) |
| ss | 30 to 20 | | | 38.13 (CI) | 24.72 (predict-ss) |
| ff | 30 to 20 | | | 36.60 (CI) | 24.12 (predict-ff) |

Replayed one after the other in the hand folder, the thirty decisions of base-tt took 40.0 CPU seconds and the twenty of predict-tt 26.5. The characterisation's cpu_seconds went from 68.27 to 57.49 at ss and from 65.50 to 58.41 at ff; at tt it read 54.25 before and 56.70 after, under a load that put 8.4 s more on the unchanged pulse deck. By counts the characterisation at tt went from 23,017 to 19,047 iterations, 17 % fewer.

## 4. Parameters before and after

Only the trim parameters changed; every other parameter of model.params is the same to all its printed digits at all three corners. The table below gives the trim figures (mV) before and after; the bits 0 to 4 are one measured sum shared in binary ratio, shown by bit 4.

| Figure | tt | ss | ff |
|---|---|---|---|
| trim_centre_mv | 5 / 5 | 5 / 5 | 5 / 5 |
| trim_code_0_mv | -301.56 / -302.00 | -292.19 / -294.00 | -289.06 / -290.00 |
| trim_code_255_mv | 300.42 / 301.64 | 291.08 / 293.70 | 287.97 / 285.73 |
| trim_bit_mv_4 | 37.88 / 37.15 | 35.94 / 36.15 | 35.29 / 35.72 |
| trim_bit_mv_5 | 75.80 / 76.54 | 71.93 / 74.54 | 73.44 / 73.59 |
| trim_bit_mv_6 | 151.23 / 153.12 | 149.52 / 149.12 | 146.17 / 142.93 |

The largest difference is 3.23 mV (bit 6 at ff), within the 4 mV resolution of the codes searched away from code 128; code 128 came out at 5 mV in every run. The model bench printed train_word_clocks 7,009 at tt, ss and ff, with Vref code 15, slicer codes 127 and 128 and h1 codes of -8 at tt and ff and 0 at ss, and the same model eye and margin, to every printed digit, as the CI run.

## 5. Lane at tt

The lane at tt (build/characterise-work/lane-tt, mismatch at seed 1) met every row and printed the same figures as the CI run but for the slicers' lumped offsets, which the lane converts from its trip codes through the trim transfer. The table below gives the rows' figures and those offsets.

| Figure | CI run | After |
|---|---|---|
| model_height_error_pct | 1.848 | 1.848 |
| model_width_error_pct | 0.196 | 0.196 |
| ami_height_error_pct | 1.891 | 1.891 |
| ami_width_error_pct | 6.587 | 6.587 |
| read eye, transistors | 268.3 mV, 0.974 UI | 268.3 mV, 0.974 UI |
| model eye | 263.3 mV, 0.972 UI | 263.3 mV, 0.972 UI |
| train_word_clocks | 7,009 | 7,009 |
| slicer_offset_mv_0 to 7 | 63.88, 23.63, 23.63, 35.47, 16.53, -5.92, 37.84, 37.84 | 61.89, 22.42, 22.42, 34.03, 15.45, -5.80, 36.35, 36.35 |

The trip codes (100, 117, 117, 112, 120, 130, 111, 111) and the trained codes are unchanged; the offsets moved by 0.1 to 2.0 mV with the trim weights. The lane's cpu_seconds_characterise was 50.0 against 61.9 in the CI run, 21.8 of them in the trim transfer.

## 6. Tried and rejected

Shorter decisions. At tt a code 128 decision less than 5 uV below its trip point (5.680 mV, build/characterise-work/hand) reached 0.63 V of q - qb only at 179.5 ps, and at ss a code 255 decision within 4 mV of its trip point still left q at 90 mV at 200 ps (predict-ss). The q latch starts at 1 under uic, so a decision cut off while q falls reads as 1. TRIM_STOP stays at 200 ps; the last 20 ps hold 11 of the 120 time points.

An earlier hold edge. Moving TRIM_HOLD and TRIM_STOP 20 ps earlier keeps the decision window and drops about 10 tracking points of 120, but at tt (build/characterise-work/hold, 0.1 mV bisection) it moved code 0 from -295.84 to -295.28 mV and code 192 from 141.79 to 141.51 mV for 38.6 against 39.1 CPU seconds over 29 decisions. Rejected.

A shorter PRBS run. Refitted on the base-tt waveform with 113 bits from bit 0, instead of bits 15 to 127, the pulse response moved by 2.7 mV and its baseline by 9.8 mV; from bit 8 to 121 by 1.3 and 5.4 mV. The run stays at 128 bits.

KLU. On the pulse deck it took the same 3,073 time points and 8,801 iterations and no less CPU time than Sparse, and the twenty decisions of predict-tt replayed with it took 23.4 and 25.5 CPU seconds against 23.3 with Sparse. The decks keep Sparse.
