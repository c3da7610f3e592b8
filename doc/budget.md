# gisdq budget of energy and margin

## 1. Scope

The budget adds the slice's energy and its read margin block by block at tt, ss and ff, from bench runs at the same corner. `make budget` (or `make budget CORNER=ss` for one corner) runs the energy bench, makes any lane, offset, dac or model run that is missing, and calls scripts/budget.py. The script prints the table and writes build/budget/budget.csv (columns corner, section, item, value, unit, kind, run) and build/budget/budget.md. The arithmetic and the readers are in measure/budget.py. Every figure below is schematic unless marked model; none is from layout.

## 2. Inputs

The script reads each bench's printed figures from the command.log of its run folder, in either layout that signoff writes:

| Layout | Folder of one run | Written by |
|---|---|---|
| run root | ROOT/spec/BENCH/CORNER | `signoff run` (ROOT = build/signoff/gisdq), `signoff sim --out ROOT` |
| bench folders | ROOT/BENCH-CORNER/spec/BENCH/CORNER | `make wireload`, `make lane` (ROOT = build), `make budget` |

CORNER may carry a suffix of overridden parameters, as in tt_cwire_1.5e-16, and a run folder given directly is taken when its name is the corner. A run that is not found, is found twice, has no command.log, prints a line that is not `name = number` or lacks a figure stops the script. The Makefile variables below choose the roots.

| Variable | Default | Holds |
|---|---|---|
| LANE_ROOT | build | lane runs, build/lane-CORNER from `make lane` |
| RUNS_ROOT | build/budget | offset, dac and model runs |
| (fixed) | build/budget | energy bench runs, made again by every `make budget` |

## 3. Energy

The energy bench (benches/energy.py, an entry of its own in signoff/gisdq.toml with no row) writes the lane's transistor read and write deck with the lane's deck writer and mismatch draw (seed 1), on fixed codes: offset 128, H1 0 and Vref code 15. Copies of rx_top, rx_phase and tx_top in the run folder give each block instance a supply net of its own, fed by its own source at the parent supply's parameter; the product netlists are not touched. The clock inverters, delay chain and reset gates of each rx_phase share one source. An expected instance that is missing, an element on a supply that is not listed, or a lane supply pin that is not an ideal source at {vdd} or {vddq} stops the bench. Sources in series from the parent's net, 0 V each, were tried first and slowed the deck more than threefold (doc/notes/budget-series-ammeters.md).

The bench simulates 96 UI of PRBS7 and integrates each source over the lane's window, whole word clocks from 2.0 ns, which leaves 64 bits. Each path's block sum is held against the lane's printed total (rx_energy_pj_bit, tx_energy_pj_bit, term_energy_pj_bit) within 10 %, and the energy drawn at the lane's pins outside every block, the static code and Vref lines, within 1 % of the sum. A breach is printed in plain words and exits 1 after the table has been written. The 10 % comes from the stimulus: the bench's 64-bit window holds fewer zeros than the lane's window, so the termination, which no code or clock touches, takes 0.1514 pJ/bit in it at tt against the lane's 0.1629 pJ/bit, 7 % less.

The results of the runs build/budget/energy-CORNER (signoff sim energy, 96 UI, 64 bits in the window) against the lanes in build/wireload/0.15e-15/lane-CORNER (178 UI) are given below in pJ/bit.

| Path | Block | tt | ss | ff |
|---|---|---|---|---|
| receiver | rx_ctle | 0.1324 | 0.1003 | 0.1762 |
| receiver | rx_bias | 0.0046 | 0.0036 | 0.0060 |
| receiver | rx_vref (VDDQ) | 0.0015 | 0.0012 | 0.0020 |
| receiver | clk_buf x4 | 0.0055 | 0.0047 | 0.0069 |
| receiver | rx_th x4, T/H switches | 0.0002 | 0.0002 | 0.0003 |
| receiver | rx_phase clock inverters and hold reset x4 | 0.0173 | 0.0150 | 0.0207 |
| receiver | rx_slicer x8 with trim | 0.0097 | 0.0095 | 0.0109 |
| receiver | rx_dfe_mux x4 | 0.0007 | 0.0007 | 0.0009 |
| receiver | rx_retime | 0.0006 | 0.0006 | 0.0007 |
| receiver | rx_demux | 0.0008 | 0.0008 | 0.0010 |
| receiver | clk_div2 | 0.0008 | 0.0007 | 0.0010 |
| receiver | sum of blocks | 0.1743 | 0.1373 | 0.2265 |
| receiver | lane total | 0.1728 | 0.1357 | 0.2251 |
| receiver | sum against lane | +0.9 % | +1.1 % | +0.6 % |
| transmitter | clk_buf x4 | 0.0042 | 0.0036 | 0.0053 |
| transmitter | clk_div2 | 0.0008 | 0.0007 | 0.0010 |
| transmitter | tx_mux84 | 0.0008 | 0.0007 | 0.0009 |
| transmitter | tx_ser41 | 0.0007 | 0.0006 | 0.0008 |
| transmitter | tx_sst (VDD and VDDQ) | 0.0154 | 0.0118 | 0.0207 |
| transmitter | sum of blocks | 0.0218 | 0.0174 | 0.0287 |
| transmitter | lane total | 0.0209 | 0.0168 | 0.0275 |
| transmitter | sum against lane | +4.1 % | +3.5 % | +4.1 % |
| termination | rx_term (VTERM) | 0.1514 | 0.1263 | 0.1817 |
| termination | lane total | 0.1629 | 0.1361 | 0.1953 |
| termination | sum against lane | -7.1 % | -7.2 % | -7.0 % |

Every sum is within its tolerance, and the energy outside the blocks is below 0.0001 pJ/bit at every corner. The CTLE with its bias and Vref takes 0.139 pJ/bit at tt, above the first cut's 0.11 pJ/bit, while the clock buffers, T/H switches and phase clocks together take 0.023 pJ/bit against 0.08, and the slicers 0.010 against 0.03. The bench cost 178 CPU seconds at tt, 162 at ss and 311 at ff.

## 4. Margin

The margin is half the conditioned read eye at the CTLE output less each term at the 1e-12 point, Q = 7.034 (0.5 erfc(Q/√2) = 1e-12). The terms and their sources are listed below.

| Term | Value taken | Bench, figure | Kind |
|---|---|---|---|
| Read eye height | as printed, halved | lane, read_eye_height_mv | schematic |
| Residual offset after trim | worst of 16 seeds | offset, residual_mv | schematic |
| Slicer kickback on the hold node | as printed | dac, kickback_mv | schematic |
| T/H reconnect dip | largest dip fraction times half the eye | model, dip_fraction (model_dip deck) | schematic |
| Noise | Q × 2 mV rms | model, model_noise_mv_rms | model |
| Jitter | half the opening lost Q × 0.01 UI rms from the eye centre, worse side | model, model_jitter_ui_rms, on the lane's eye | model |

The jitter term and the width use the lane's eye profile, taken again from the lane's lane.txt with the lane bench's own stimulus; the script stops if that eye differs from the printed height by more than 0.5 %. The lane's eye is taken with the four T/H in place, so the reconnect dip is in it already, and subtracting it again leaves the remainder conservative by that term. The kickback, measured on the hold node, and the residual offset are not in the lane's eye. Beside the vertical remainder the script gives the width at 1e-12 that the same terms leave: the span where half the lane's opening exceeds the vertical terms, less Q sigma of jitter each side. That width is compared with the model's horizontal margin at 1e-12 (margin_1e12_ui), which has the model's own eye, noise and jitter but no offset or kickback.

The results below come from the nominal wire-load runs of `make wireload` in build/wireload/0.15e-15 (lane, offset, dac and model at each corner); the lane carries 184 simulated UI with 144 read bits compared, and the offset bench 16 seeds. Values are in mV unless marked.

| Item | Kind | tt | ss | ff |
|---|---|---|---|---|
| Read eye height at the CTLE output | schematic | 268.2 | 246.3 | 240.1 |
| Half the eye | schematic | 134.1 | 123.1 | 120.1 |
| less residual offset after trim | schematic | 2.39 | 2.70 | 2.31 |
| less slicer kickback | schematic | 1.50 | 1.71 | 1.04 |
| less T/H reconnect dip | schematic | 7.78 | 7.18 | 6.84 |
| less noise at Q | model | 14.07 | 14.07 | 14.07 |
| less jitter at Q | model | 14.47 | 5.13 | 16.81 |
| Remainder at 1e-12 | model | 93.9 | 92.3 | 79.0 |
| Width at 1e-12 from the budget (UI) | model | 0.781 | 0.769 | 0.757 |
| Model margin_1e12_ui (UI) | model | 0.685 | 0.676 | 0.678 |

The budget's width exceeds the model's margin by 0.08 to 0.10 UI at every corner. The two differ in their eyes, the lane's transistor eye against the model's, and in how noise enters: the budget takes Q sigma from half the opening, where the model's bathtub adds the error rates of every bit at each phase. The jitter term differs between corners because the eye's slope about its centre does; at ss the opening falls slowly within ±0.07 UI of the centre.

## 5. What was run and what was not

`make budget LANE_ROOT=build/wireload/0.15e-15 RUNS_ROOT=build/wireload/0.15e-15` ran through once at tt, ss and ff, on the runs of the last `make wireload`, which found none of them missing. `make budget` with its default roots was not run: it would take the lanes in build/lane-CORNER and make the offset, dac and model runs in build/budget.
