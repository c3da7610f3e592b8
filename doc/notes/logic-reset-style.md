# Logic: reset style and register count

## 1. What was run

The logic before this change is commit 1c6d47a; after it, commit 8672a65. Flop and cell counts come from Yosys (`read_slang`, `synth`; the whole top, and each module synthesised as its own top for the cells by module) and from the flow's synthesis step in a private copy of the flow under build/logic-flow, with DFFHQx4_ASAP7_75t_R added to the platform's DONT_USE_CELLS on make's command line and NUM_CORES=2. Timing comes from OpenSTA on the synthesised netlist (slow RVT NLDM libraries, the flow's SDC with its 5 % derate, ideal clocks) and from OpenROAD on the database after the clock tree (both corners, propagated clocks, placement wires from the platform's setRC.tcl). Detailed routing was not run. The failures met on the way are in logic-reset-test-window.md, logic-transmit-entry-read.md and logic-word-output-paths.md.

## 2. Reset style

The table gives the reset of each class of register.

| Registers | Reset |
|---|---|
| Four reset synchronisers, two clock dividers | asynchronous |
| Control state: CTRL and start strobe, sequencer state, time-out flag, CLIP, failing slicer, calibration and search control, checker state, gearbox phases, buffer write pointer and running flags, read running flag | synchronous |
| Registers behind an output: TIMEOUT, VREF, OFFSETn, H1_n, ERRORS, read data, both trim-code stages, the t0..t7 stage | synchronous |
| PRBS7 generator and checker reference | synchronous, seed 0x7f on reset and while disabled |
| Datapath: receive gearbox, buffer entries, pointer synchronisers, read pointer and word, checker pipeline, calibration and search counters, trackers, training clock count | none |

Each domain's synchronous resets take that domain's synchroniser. A word synchroniser is cleared with its serial domain and releases two word edges after its divider starts, and both edges reset the word registers. The transmit stream stage is held in the read domain's reset, taken through one serial flop, so that it starts on a known read word; until the read starts that word is zero.

## 3. Size

The table gives flip-flops and generic Yosys cells by module. Cells of a module are counted with the module synthesised alone, so the modules do not add up to the top.

| Module | Flops before | Flops after | Cells before | Cells after |
|---|---|---|---|---|
| register_block | 169 | 185 | 819 | 829 |
| bringup_sequencer | 41 | 36 | 329 | 273 |
| offset_calibration | 109 | 29 | 898 | 759 |
| prbs_checker | 82 | 60 | 502 | 411 |
| prbs_generator | 7 | 7 | 40 | 41 |
| h1_search with its trackers | 553 | 327 | 2,996 | 2,391 |
| trim_codes | 81 | 145 | 675 | 739 |
| rx_gearbox | 49 | 49 | 50 | 50 |
| tx_gearbox | 179 | 178 | 450 | 351 |
| synchronisers and dividers | 10 | 10 | 14 | 14 |
| gisdq_logic | 1,280 | 1,026 | 6,952 | 6,178 |

The cuts: calibration searches in the OFFSET registers instead of copies of its own; the search writes its H1 choice into the H1 registers directly; one tracker serves the summed score in coarse h1 and Vref and slicer 0 in fine h1; the trackers keep no separate seen and open-run flags or run start; the summed score is added one slicer a clock over the settle words instead of in a registered tree; the step record left the logic for the bench's harness; the checker keeps its reference without an expected-word copy; the sequencer keeps the failing slicer's index instead of a flag a slicer; the coarse choice is kept as its 5-bit index. Registers were added where outputs needed them: the trim codes (64) and the read data (16).

Through the flow's synthesis the logic maps to 7,214 asap7 cells, 10 DFFASRHQNx1 and 1,016 DFFHQNx1 (run build/logic-flow/synth8), against 7,863 cells and 1,280 DFFASRHQNx1 before (build/logic-flow/before/synth) and 8,207 in the trial with synchronous resets everywhere. The count stays above half of the former one because most of what remains is set by the plan: the register map and its read data (185), the eight-entry buffer with its read word (144), the trim codes (145) and the fine sweep's per-slicer scores and trackers (72 and 197).

## 4. Timing

The worst setup slack of each clock at the slow corner is given below; run build/logic-flow/synth8, synthesis 32.6 CPU seconds, floorplan, placement and tree 176 CPU seconds.

| Clock | Synthesis, ideal clocks (ps) | After the tree, placement wires (ps) |
|---|---|---|
| rx_clk2 | 183.6 | 208.5 |
| rx_word_clk, registers | 155.5 | 68.2 |
| rx_word_clk, trim_code_o | | 25.5 |
| rx_word_clk, register_read_data_o | | 471.8 |
| tx_clk2 | 128.5 | 42.3 (tx_stream_o), 97.4 (registers) |
| tx_word_clk | 462.2 | 445.1 |

After the tree the worst setup slack at the fast corner is 136.8 ps and the worst hold slack over both corners 26.6 ps. The worst trim output runs from the calibration pass register through the calibration code select; the word clock reaches the flops about 200 ps after clk_word_o reaches its port, against which the output delays are taken.

## 5. Benches and behaviour

The logic bench passes its 16 cases with no unknown output (`signoff sim signoff/gisdq.toml logic`, run build/logic-reset/logic-final, model, 1.98 CPU seconds). The transmit cases now require the stream on t0..t7 to be PRBS7 bit for bit, and the reset test samples every output after reset (logic-reset-test-window.md). Training on the model takes 7,009 word clocks at tt, ss and ff (runs build/logic-reset/model-final-tt, -ss, -ff, schematic parameters, 44, 43 and 38 CPU seconds), against 7,000 before, with the same Vref code, offsets and h1 codes at all three corners as build/logic/train built from 1c6d47a; the nine clocks come from sweep hand-overs that wait for the summed score. The calibration_direction patch, regenerated on the new context, fails 11 cases with 67 checks on a patched copy (build/logic-reset/fault-final).

Three things change at the logic's boundary: read data follow the address by one word clock; applied trim codes follow OFFSET, H1 and the trial code by two word clocks, which leaves 6 of a step's 8 settle words; and the OFFSETn registers show the search codes while calibration runs, so an abort leaves them where the search stopped.
