# gisdq

gisdq is the controller-side DQ slice of a GDDR6-style DRAM interface. One slice receives one read bit and sends one write bit at 16 Gb/s NRZ, single-ended, with a forwarded 4 GHz read clock. It is built on ASAP7 FinFETs at 0.70 V ±5 % for core and I/O supply, from 0 to 105 °C, as a pre-layout design on the kit's predictive models.

The receiver is a quarter-rate design. Four track-and-holds, clocked by the four phases of the forwarded clock, each hold one sample for two unit intervals. Behind each of them two StrongARM slicers speculate on the previous bit, and a select mux driven by the neighbouring phase's decision picks one of them. This forms a loop-unrolled one-tap DFE with no analog summer: each slicer's switched-capacitor trim carries its offset correction and its ±h1 threshold.

## 1. Block diagram

Every block of the data path is a hand-written transistor subcircuit in `blocks/`. The logic that calibrates and trains the slice is synthesisable SystemVerilog in `rtl/`, and the C++ model that it trains on is in `model/`. The bench parts in `benches/parts/` (channel, pads, DRAM driver and input, clock sources) are not IP.

```
 DRAM POD 40 ohm ── channel 9 dB at 8 GHz ── pad 200 fF ──┬── rx_term 50 ohm to VDDQ
                                                           └── rx_ctle (rx_bias, rx_vref)
                                                                  │
         ck0..ck270 ── clk_buf x4 ──┬── rx_phase x4: rx_th ── rx_slicer sp, sn ── rx_dfe_mux
                                    │                                                  │
                                    ├── clk_div2 ── clk2 (2 GHz) ──┐          rx_retime ── rx_demux ── q0..q7
                                    └──────────────────────────────┴──────────────────────────────────

 t0..t7 (2 Gb/s) ── tx_mux84 ── tx_ser41 ── tx_sst ── pad ── channel ── DRAM input 50 ohm to VDDQ
         ck0..ck270 ── clk_buf x4, clk_div2 (TX)
```

## 2. Results

The table below gives the slice's figures at the three sign-off corners. Schematic figures come from transistor netlists with estimated wire loads (no layout), model figures from the C++ model with parameters simulated at the same corner. The figures are those of the nominal runs (cwire 0.15 fF) of `make wireload` on the present blocks, listed in doc/wireload.md (run folders build/wireload/0.15e-15/BENCH-CORNER), except the channel, which comes from `make channel`, and the rows marked with the CI run of commit f2878e8 (`.ci/run` on a clean clone, SIGNOFF PASS, spec 51 of 51, faults 4 of 4), which hold the offset, dac and dac_ends benches' figures, the lane's bit counts and the training time. The datasheet, doc/datasheet.md, gives every row as the CI run of commit f2878e8 printed it. The lane carries one fixed mismatch draw (seed 1, 12 mV sigma on every device) and runs on the codes that the logic trained on the model; its bit counts prove bit order and eye shape, not a low error rate.

| Figure | tt | ss | ff | Limit | Source, bench |
|---|---|---|---|---|---|
| Read PRBS7 errors / bits compared, trained codes | 0 / 136 | 0 / 136 | 0 / 136 | 0 errors, at least 127 bits | schematic, lane (CI run of f2878e8) |
| Write PRBS7 errors / bits compared | 0 / 131 | 0 / 130 | 0 / 131 | 0 errors, at least 127 bits | schematic, lane (CI run of f2878e8) |
| Read eye at the CTLE output, conditioned on the previous bit, threshold free at each phase | 268.2 mV, 0.974 UI | 246.3 mV, 0.970 UI | 240.1 mV, 0.947 UI | 40 mV, 0.4 UI at ss | schematic, lane |
| Model read eye, conditioned | 263.3 mV, 0.972 UI | 234.2 mV, 0.977 UI | 256.2 mV, 0.959 UI | | model, lane |
| Model against transistors, height / width | 1.8 % / 0.2 % | 4.9 % / 0.7 % | 6.7 % / 1.2 % | at most 20 % | model and schematic, lane |
| AMI read eye through pyibis-ami, at the decision | 273.4 mV, 0.910 UI | 244.4 mV, 0.894 UI | 258.9 mV, 0.925 UI | | model, lane |
| AMI against transistors, height / width | 1.9 % / 6.6 % | 0.8 % / 7.8 % | 7.8 % / 2.3 % | at most 20 % | model and schematic, lane |
| Largest remaining slicer threshold after training (H1 = 0) | 1.6 mV | 2.2 mV | 2.6 mV | reported | schematic, lane |
| Training, word clocks to done | 7,017 | 7,017 | 7,017 | at most 16,384 | model, model (CI run of f2878e8) |
| Horizontal margin at 1e-12, 2 mV and 0.01 UI rms assumed | 0.685 UI | 0.676 UI | 0.678 UI | 0.25 UI (stretch) | model estimate, model |
| Residual slicer offset after trim, worst of 16 seeds, calibrated at the corner | 2.39 mV | 2.70 mV | 2.31 mV | at most 8 mV | schematic, offset (CI run of f2878e8) |
| Raw slicer offset, worst of 16 seeds | 124.7 mV | 108.5 mV | 134.4 mV | reported | schematic, offset (CI run of f2878e8) |
| Raw slicer offset, mean / sigma of 32 slicers | +33.2 / 36.5 mV | +25.8 / 32.8 mV | +38.0 / 39.3 mV | reported | schematic, offset (CI run of f2878e8) |
| Trim range above / below code 128 | 246.1 / 249.2 mV | 239.7 / 242.0 mV | 241.0 / 243.1 mV | at least 100 mV; at least 200 mV (project rows) | schematic, dac (CI run of f2878e8) |
| Trim step between the two slicers of a phase, smallest / largest | 1.02 / 2.32 mV | 0.25 / 2.02 mV | 0.74 / 2.86 mV | monotonic, at most 4 mV | schematic, dac (CI run of f2878e8) |
| Trim step at codes 0 to 2 and 253 to 255 on one slicer, partner held, smallest / largest | 2.04 / 2.65 mV | 1.73 / 3.10 mV | 2.03 / 2.69 mV | monotonic, at most 4 mV (project rows) | schematic, dac_ends (CI run of f2878e8) |
| The same at 0 °C, VDD and VDDQ 0.665 V / 0.735 V, largest | 2.72 / 3.05 mV | 3.13 / 3.27 mV | | at most 4 mV (project rows) | schematic, dac_ends (CI run of f2878e8) |
| 5 mV decision at code 0 / 255 | 40.2 / 41.1 ps | 56.5 / 57.5 ps | 30.4 / 30.9 ps | at most 80 ps | schematic, dac (CI run of f2878e8) |
| Slicer kickback on the hold node | 1.50 mV | 1.71 mV | 1.04 mV | at most 3 mV | schematic, dac (CI run of f2878e8) |
| Input return loss, worst to 8 GHz | 11.83 dB | 10.47 dB | 12.60 dB | at least 10 dB | schematic, rl |
| Receiver energy, local clock buffers included | 0.173 pJ/bit | 0.136 pJ/bit | 0.225 pJ/bit | 0.45 pJ/bit at tt (0.30 stretch) | schematic, lane |
| Termination energy, reported apart | 0.163 pJ/bit | 0.136 pJ/bit | 0.195 pJ/bit | reported | schematic, lane |
| Transmitter energy, RTL outputs to pad | 0.021 pJ/bit | 0.017 pJ/bit | 0.028 pJ/bit | reported | schematic, lane |
| Write eye at the DRAM input | 56.4 mV, 0.52 UI | 28.5 mV, 0.40 UI | 72.8 mV, 0.54 UI | reported | schematic, lane |
| Shortest d_k stable window, transition samples inside +-h1 | 202.7 ps | 185.4 ps | 212.9 ps | at least 120 ps at ss and ff | schematic, window |
| CTLE output common mode | 0.472 V | 0.448 V | 0.494 V | 0.40-0.50 V | schematic, ctle |
| CTLE output resistance | 172.4 ohm | 197.3 ohm | 146.6 ohm | at most 200 ohm | schematic, ctle |
| CTLE peaking at 8 GHz | 7.90 dB | 6.72 dB | 7.88 dB | 6-9 dB planned | schematic, ctle |
| Channel insertion loss at 8 GHz / pulse against the distributed line | 9.24 dB / 1.51 % | same | same | at least 9.0 dB / at most 5 % | bench model, channel |

The dac bench takes each step between sp at one code and sn at the next, so its steps carry the two slicers' threshold difference; its smallest step at ss is the one from code 127 to 128. The dac_ends bench takes the steps at the end codes on one slicer with its partner held at code 128 and at the mirrored code. At all 24 crossings of tt, ss and ff with 0 and 105 °C and VDD and VDDQ at 0.665 and 0.735 V, its largest step was 3.27 mV, and 3.71 mV on a copy that steps sn. A copy of the dac bench run there found the whole trim monotonic, its smallest step the one from code 127 to 128 on one slicer, +0.25 mV at ss and 0 °C with 0.665 V (doc/notes/sampler-trim-end-step.md).

The offset and lane figures differ from earlier revisions partly because mismatch is drawn by device instance path, and the block netlists' devices were renamed by function: the same seed is a new draw (doc/notes/frontend-offset-raw-span.md).

The raw offset of the offset bench's 32 slicers has a mean of +33.2, +25.8 and +38.0 mV and a sigma of 36.5, 32.8 and 39.3 mV at tt, ss and ff (schematic, sixteen seeds, CI run of f2878e8, printed by the bench as raw_mean_mv and raw_sigma_mv). Most of the mean belongs to the sixteen draws, not to the circuit: their CTLE tail pairs average 15.2 mV of mismatch, and over 400 seeds the CTLE's shorted level has a mean of -1.5 mV with a standard error of 1.7 mV (DC operating points at tt). The circuit's own part is the slicer trim's +4 to +5 mV at code 128, which calibration trims out at the cost of as much trim range on one side. With the taps of the long-reach channel at the plan's estimate, the trim at ss with doubled wire loads falls short of what that mode needs, which is listed in signoff/pending (doc/notes/frontend-offset-systematic.md).

The logic bench runs 16 cases around the model with no failure, and the reset test in Icarus leaves no unknown output (bench `logic`). The read eye is conditioned on the previous bit, so its width runs from the previous bit's transition, which the speculating slicers resolve, to the next one. The width is the span, within one UI about the best phase, over which some threshold still separates ones from zeros for each previous bit, that threshold taken afresh at each phase. Each speculating slicer decides against one fixed threshold, so the eye that the slicers see is narrower than these figures. The model eye row takes its width the same way about the model's sampling instant (model/eye_diagram.h); the AMI row, whose decision already has h1 removed, takes it over all bits with the threshold likewise free. The write eye has no equalisation against the 9 dB channel. The crossed corners (resistors and capacitors spread apart from the devices, and 0 and 105 °C at every process corner) are in doc/notes/crossed-corners.md; return loss and CTLE output resistance are held there by rows of their own.

The plots in `doc/plots/` are the channel loss (`scripts/plot_channel.py`), the read eye at tt (`scripts/plot_eye.py`), the training sweeps at tt and the model's bathtub at tt (`scripts/plot_training.py` and `scripts/plot_bathtub.py`, from a `make train CORNER=tt` run), the AMI eye beside the transistor eye at tt (`scripts/plot_ami_eye.py`) and the margins against wire load at ss (`scripts/wireload.py`).

The datasheet, doc/datasheet.md, is written by hand; `make datasheet` fills its tables from a whole signoff run and gives every row with its kind (model, schematic or routed layout), its run and its bit count. Items that are not met (run-cost goals and the trim coverage of the long-reach mode) are listed in `signoff/pending`.

## 3. Calibration and training

The logic sees only the four muxed decisions of each 4-UI group, as the transistors give them. Offset calibration runs in four passes (sp of phases 0 and 2, sp of 1 and 3, sn of 0 and 2, sn of 1 and 3) with cal = 1, the slicers of the preceding phases forced to an end code so that each slicer under calibration is selected. Each code is found by an 8-step binary search, 36 word clocks a step. The PRBS7 checker then locks tolerantly (seed from seven bits, at most 4 errors in 64), and training sweeps coarse h1, the Vref code and fine h1 over their whole ranges, each taking the middle of the longest run of codes at the lowest error count. Fine h1 is chosen for each slicer from its own error count. A sweep step that would saturate a slicer's applied code is skipped for that slicer and scored as all errors, and CLIP and the fail status come only from the final applied codes or from an offset search that ends at an end code.

The residual offset figures hold at the temperature and supply at which calibration ran; the offset bench calibrates and measures at each corner. The trim codes do not follow the die temperature: with codes held from a calibration at 25 °C, the residual of one slicer was seen beyond the specification's 8 mV once the die reached 105 °C (schematic, tt devices, one mismatch draw). Run calibration again after the die temperature has moved.

The lane runs at one fixed mismatch seed. At each corner it characterises the model, finds each slicer's trip code on a front-end deck (cal = 1), trains the logic on the model, and runs the whole deck on the trained VREF, OFFSET and H1 codes. A threshold search at the trained offsets with H1 = 0 then prints each slicer's remaining threshold at the CTLE output.

The forwarded clock's delay against the read data is set once, at the centre of the typical eye at the CTLE output, and written in `benches/lane.py` (`CLOCK_DELAY`). It is kept at every corner, as a forwarded clock would be.

## 4. Registers

The register block sits on the receive word clock, with 16-bit data and a 5-bit word address. Read data leave the logic from flops one word clock after their address. Its registers are listed below.

| Address | Register | Bits | Meaning |
|---|---|---|---|
| 0x00 | CTRL | 3:0 | enable, start training, PRBS enable, force codes |
| 0x01 | STATUS | 7:0 | busy, done, fail, time-out, failing slicer (6:4), checker locked (7) |
| 0x02 | CLIP | 7:0 | one bit a slicer, set when its final applied code saturated |
| 0x03 | VREF | 4:0 | trained code of rx_vref |
| 0x04 | TIMEOUT | 15:0 | word clocks allowed for training, 16,384 at reset |
| 0x05 | ERRORS | 15:0 | checker error count, saturating; a write clears it |
| 0x08-0x0F | OFFSET0..7 | 7:0 | trim code of each slicer after calibration, slicer 2k the sp and 2k+1 the sn of phase k |
| 0x10-0x17 | H1_0..H1_7 | 7:0 | trained h1 of each slicer in trim codes, signed |

## 5. IBIS-AMI model

ibis/gisdq.ibs describes both pins for board and package simulation. `make ibis` writes it (scripts/write_ibis.py) from the ibis bench at tt, ss and ff, which fill the typ, min and max columns; C_comp is the exception, with the smallest and largest value in its min and max columns as IBIS asks. gisdq_rx is an Input model whose clamp tables hold the 50 ohm termination to VDDQ and whose C_comp is the pin admittance at 8 GHz, and its [Algorithmic Model] points to the AMI library gisdq_rx.so and its parameter file gisdq_rx.ami. gisdq_tx is the SST driver as an Output model, with pull-up and pull-down tables, ramps, and rising and falling waveforms into 50 ohm fixtures to ground and to VDDQ. The package values are zero, because package and board are the project's own channel model (benches/parts/channel.sp); the channel's Touchstone file comes from `make channel`. No compliance with a standard is claimed, and pyibis-ami's own parsers read both files in the unit tests.

The figures of the last `make ibis` run (schematic) are listed below.

| Figure | tt | ss | ff |
|---|---|---|---|
| C_comp, gisdq_rx / gisdq_tx | 210.6 / 206.0 fF | 228.7 / 225.9 fF | 191.8 / 186.3 fF |
| Pull-up / pull-down at VDDQ/2 | 49.8 / 50.3 ohm | 63.7 / 62.7 ohm | 40.5 / 41.4 ohm |
| Ramp 20-80 % into 50 ohm, rise / fall | 22.4 / 18.9 V/ns | 14.1 / 12.1 V/ns | 32.6 / 26.0 V/ns |

The AMI library is built by `make build` from the same C++ receiver core as the DPI model, with the three corners' parameter sets built in; doc/model.md (section 5) gives its parameters and calling convention. AMI_Init equalises the channel's impulse at the pad with the CTLE transfer fitted at the corner and removes h1 at the decision, and AMI_GetWave runs the track-and-hold with its reconnect dip and the unrolled DFE in time. The lane runs it through pyibis-ami on its own channel and parameters and prints its eye beside the transistor eye (rows ami_eye_height and ami_eye_width), and `make ami-check CORNER=...` prints the same comparison for a lane run.

## 6. Wire loads

No analog block of gisdq is drawn, so the layout step of the slice is a wire-load run. `make wireload` (scripts/wireload.py) runs the corner benches at tt, ss and ff with every local wire load at its nominal 0.15 fF and doubled to 0.3 fF, and at ss also at 0.225 and 0.45 fF. It writes every margin side by side with its move and its state against the limits in doc/wireload.md, and the scan at ss in doc/plots/wireload_ss.png.

The last run, `make wireload` on the present blocks, took 96.7 CPU minutes over 52 runs. With every wire load doubled, every row of the specification holds at every corner but the residual offset at ss, which has no figure (below), and so does every row of the project's own but the trim range: the plates of the slicer trim move more slowly, and the range falls to 182-193 mV either side at tt, ss and ff against the project's 200 mV (doc/notes/sampler-trim-end-step.md, section 5). The offset bench at ss with doubled wire loads stopped without a figure, on two decisions of one slicer that disagreed 17 uV apart; the same run with the start constants of the earlier 6 aF trim ended with a residual of 2.22 mV. The moves that matter most are listed below (schematic).

| Figure at ss | 0.15 fF | 0.3 fF | Limit |
|---|---|---|---|
| Trim range above / below code 128 | 239.7 / 242.0 mV | 181.7 / 183.6 mV | at least 200 mV (project rows) |
| 5 mV decision at code 255 | 57.5 ps | 69.1 ps | at most 80 ps |
| Write eye at the DRAM input | 28.5 mV, 0.40 UI | 12.4 mV, 0.25 UI | 0 write errors |
| Read eye at the CTLE output | 246.3 mV, 0.970 UI | 247.9 mV, 0.973 UI | 40 mV, 0.4 UI |
| Shortest d_k stable window | 185.4 ps | 172.7 ps | at least 120 ps |
| Residual offset after trim | 2.70 mV | no figure | at most 8 mV |

Four failures came up on the way and were mended in the circuit or the bench, each with a note: the trim range fell to 199.6 mV at tt and 190.9 mV at ss because the plate clocks were too slow (doc/notes/sampler-trim-wireload.md); the hold reset of rx_phase fired at the next hold edge at ss and shorted the sample (doc/notes/sampler-reset-wireload.md); the serialiser's slow merge rise cost one write error at ss (doc/notes/transmit-wireload.md); and the offset bench read a slicer still regenerating near its trip point (doc/notes/frontend-offset-late-decision.md). At ss with 0.45 fF, three times the nominal load, the slice fails: the lane makes 2 write errors, the window bench finds a 119.8 ps window and one wrong decision, and the dac bench finds no reset release, because the slowest decision then ends too close to the end of the evaluation phase for the hold reset to fit. The wire-load margin of the slice at ss therefore lies between two and three times the estimate.

## 7. Logic layout and budget

The logic (rtl/, top gisdq_logic) resets asynchronously only in its four reset synchronisers and two clock dividers. Control state and every register behind an output (the t0..t7 stage, ERRORS, the trim codes, the read data) reset synchronously, and datapath registers that a start or valid flag overwrites have no reset. The PRBS7 generator and checker load a non-zero seed in reset and while disabled, and each divided domain has its own reset synchroniser released two of its edges after its divider starts. The logic holds 1,027 flip-flops, against 1,280 with asynchronous resets everywhere (doc/notes/logic-reset-style.md). One plateau update serves the eight slicers' records in turn as they rotate with their scores (doc/notes/logic-shared-plateau-record.md). The logic bench runs 16 cases with no failure, its transmit cases require t0..t7 to match PRBS7 bit for bit, the Icarus reset test finds no unknown output after reset, and training takes 7,017 word clocks at tt, ss and ff on the model.

The logic goes through the kit's stock OpenROAD flow by flow/run_flow.sh, which sets the design's variables in flow/config.mk and calls the flow's stages one at a time: slow and fast corners with a 5 % derate, 2 GHz serial clocks, 1 GHz word clocks and the stream ports' delays from the transistor windows of the interface bench at ss and ff (doc/interface.md). The flow bench reads each figure as soon as a stage makes it final and stops at the first that fails its row, so the planted clock-period slip is caught from the clocks that synthesis reports, in under a CPU minute. Thirteen cell types whose pins crowd the router are kept out of synthesis, and the router's first pass then leaves 45 % fewer violations (doc/notes/flow-run-cost.md, section 11). The flow bench of the CI run of commit f2878e8 (routed layout, 6,326 cells, 51.9 um square) gave a worst setup slack of 38.2 ps and hold slack of 28.3 ps over both corners, and no detailed-route violation, in 17.1 CPU minutes on four threads, as in the run of def467e on the same logic, which took 38.5 (doc/flow.md; plot doc/plots/flow_layout.png, drawn from the run of def467e). No LVS is claimed for the logic, because the flow's `make lvs` fails as installed.

`make budget` adds energy and read margin block by block (doc/budget.md). On the nominal wire-load runs each path's block sum lies within 10 % of the lane's total (receiver +0.9 % at tt), and the CTLE with its bias and Vref takes 0.139 of the receiver's 0.174 pJ/bit at tt (schematic).

## 8. Use

The project needs `signoff`, the project's sign-off command, with ngspice 45 (OSDI), OpenVAF (the offset bench compiles its step-bound device), the ASAP7 kit under `$PDK_ROOT`, Verilator, Icarus Verilog, Yosys, g++ and Python 3 with numpy, scipy, matplotlib, scikit-rf and pyibis-ami. The last line that `signoff run` prints is its verdict, and only SIGNOFF PASS is signed off. Items that are not met yet are listed in `signoff/pending`; CI prints that list.

On a fresh machine the main job, the whole lane at the typical corner, runs with

```
make lane CORNER=tt
```

and the tests, unit tests and the whole sign-off, pass with

```
bash .ci/run
```

Each command works alone. `make lane CORNER=tt` makes the Python environment in build/venv from requirements.txt with /usr/bin/python3 (once; build/venv/requirements.stamp marks it), builds the model, the AMI library and the logic, and runs the lane with the venv first on PATH; every bench target makes what it needs in the same way. In a fresh clone with an empty HOME it took 841 s and 840 CPU seconds, 730 of them in the lane (schematic, before the lane was cut to 178 UI). `bash .ci/run` installs the system packages, checks the tools, makes the same venv, runs `make check` and prints the CPU minutes of the whole run. The other targets are listed below; those that take a corner accept tt, ss or ff and reject any other with the list of corners.

| Target | What it does |
|---|---|
| `make` | lists the targets |
| `make venv` | the Python environment in build/venv |
| `make build` | builds the model library, the eye program, the AMI library ibis/gisdq_rx.so with ibis/gisdq_rx.ami, the Verilated logic bench and trainer, and the Icarus reset test |
| `make train CORNER=tt` | trains the logic on the model at a corner and prints the training trace |
| `make lane CORNER=tt` | the whole lane at a corner |
| `make dac CORNER=tt`, `make ctle CORNER=tt` | block benches |
| `make channel` | the channel bench, and the channel's Touchstone file in build/channel/gisdq_channel.s2p |
| `make ibis` | simulates the ibis bench at tt, ss and ff and writes ibis/gisdq.ibs |
| `make ami-check CORNER=tt` | the AMI library through pyibis-ami beside the transistor eye of the lane run in build/lane-CORNER (runs the lane first if there is none) |
| `make wireload` | every corner bench at nominal and doubled wire load, and doc/wireload.md with doc/plots/wireload_ss.png; 96.7 CPU minutes in its last run |
| `make interface` | the interface bench at ss and ff, and flow/interface_timing.sdc from its windows |
| `make budget CORNER=tt` | the energy bench and the energy and margin budget block by block (doc/budget.md); without CORNER, all three corners |
| `make flow` | the logic through the stock OpenROAD flow into build/flow, and doc/plots/flow_layout.png |
| `make datasheet` | fills the tables of doc/datasheet.md between their markers from the last whole signoff run (RUN=build/signoff/gisdq), build/budget/budget.csv, doc/wireload.md and signoff/pending; the prose is written by hand |
| `make plots` | the plots of `doc/plots/` |
| `make test` | the unit tests |
| `make check` | build, unit tests and `signoff run` |

## 9. Run cost

CI may get a 2-core machine with 2 hours, so the whole run, faults included, is planned within 150 CPU minutes and aims at 120. The CI run of commit f2878e8 (`.ci/run` on a clean clone with an empty HOME, 8 cores) ended SIGNOFF PASS and printed 71.7 CPU minutes, after 14 minutes. Its parts are listed below, from the CPU seconds that each command bench prints in its run folder, beside those of the CI run of def467e.

| Part | CPU minutes, f2878e8 | def467e | Budget | Notes |
|---|---|---|---|---|
| flow bench | 17.1 | 38.5 | 30 | four threads, 6,326 cells, 13.5 minutes of it in routing |
| flow fault | 0.3 | 0.7 | 5 | stops after synthesis |
| lane, tt / ss / ff | 8.0 / 7.6 / 11.8 | 16.0 / 14.6 / 22.9 | 40 | deck 2.2 / 2.0 / 3.5 CPU s a bit; ff at a 1.5 ps step |
| offset, tt / ss / ff | 4.1 / 4.8 / 4.4 | 8.2 / 8.7 / 8.8 | 18 | 16 seeds, 23-24 cycles a corner |
| dac and its fault | 2.0 + 0.3 | 5.0 + 0.9 | 8 | 97-98 cycles a corner; the fault stops after 20-21 |
| dac_ends, seven runs | 3.1 | | | 66-76 cycles a run |
| model and its fault | 1.2 + 0.9 | 2.8 + 2.4 | | |
| window, ss / ff | 1.2 / 1.6 | 2.1 / 2.9 | | ff at 3 ps outside the kit cells' edges |
| logic and its fault | 0.0 | 0.1 | | |
| Python environment, build, unit tests, ctle, rl and channel decks | 3.2 | 6.9 | 5 | the rest of the printed total |
| Total | 71.7 | 141.4 | 150 (aim 120) | |

The run is half as long as that of def467e, with the same flow, logic and lane decks and the dac_ends bench added. The machine ran it with little else on it: the router, on the same logic and settings, took 13.5 CPU minutes against 31.1. CPU time on this machine grows with the load of the benches beside each other and of the machine itself, by up to a sixth between runs of the same work on one day (150.0, 157.4 and 175.6 CPU minutes for the run of 240ee29), by about 40 % for the router's passes against a lightly loaded machine, whatever its thread count (doc/notes/flow-run-cost.md, sections 8 and 13), and by half between this run and that of def467e. The notes therefore compare time points, iterations, cycles and router passes. Against the run of def467e, the dac_ends bench adds 3.1 CPU minutes, the offset bench takes 23-24 cycles against 22-23 with the 4.8 aF trim (doc/notes/sampler-trim-end-step.md), and the dac bench 97-98 against 98-106. In this run every part lies within its budget but the lane at ff, at 3.5 CPU s a bit against 3, and the whole within the aim of 120; the runs before it on a loaded machine did not, so the rows of signoff/pending that hold these budgets stay open with both runs' figures.

## 10. Layout of the project

The folders of the project are listed below.

| Folder | Contents |
|---|---|
| blocks/ | leaf subcircuits, one a file, and the levels rx_phase, rx_top, tx_top, gisdq |
| benches/parts/ | channel, pad, DRAM driver and input, clock sources |
| benches/ | signoff benches: lane, window, dac, offset, rl, ibis, interface, energy, model, logic, flow, channel, ctle, pulse, and their shared deck helper |
| rtl/ | the logic, one module a file, and its Verilator and Icarus benches in rtl/bench |
| model/ | the C++ receiver model, its DPI glue, its eye program and the AMI library |
| ibis/ | gisdq.ibs, the AMI parameter file and the three embedded parameter sets |
| measure/ | measurements of the benches: PRBS alignment, eyes, energy, edges, trim, offset, trip searches, mismatch draws, model fit |
| scripts/ | corner parameter sets, the IBIS writer, the AMI check, the wire-load run, the interface constraints, the budget, the datasheet writer and plots |
| flow/ | the logic's settings, constraints and script for the stock OpenROAD flow |
| signoff/ | configuration, locked limits and the pending list |
| doc/ | datasheet, design review table, model, budget, interface, flow and wire-load pages, design notes and plots |
| tests/ | unit tests; cases in tests/cases, deliberate test bugs in tests/faults |
