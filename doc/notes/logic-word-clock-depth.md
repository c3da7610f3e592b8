# Logic: word-clock paths deeper than a word period at the slow corner

## 1. What was run

Each version of rtl/ went through the flow's synthesis step alone (`make -f $FLOW_HOME/Makefile DESIGN_CONFIG=flow/config.mk synth`, slow corner WC, NUM_CORES=2), and OpenSTA in OpenROAD timed the netlist with the asap7 RVT SS NLDM libraries and the SDC that synthesis wrote from flow/gisdq_logic.sdc: 2 GHz serial clocks, 1 GHz word clocks, 5 % derate, ideal clocks, no wires. The unchanged RTL is run build/rtl-timing-1 and the fixed RTL run build/rtl-timing-6. Each run cost about 50 CPU seconds of synthesis and 6 of timing.

Recovery checks on the clear pins are left out of the comparison. Before placement the word-domain reset drives its clear pins through one inverter, 917 of them in run 1 and 1,192 in run 6, so they show -4919 and -6661 ps; the flow buffers that net during placement.

## 2. Failure

In run 1 the score path of h1_search failed by 2570 ps: coarse_h1_q, the fine h1 trial code and its range test, offset plus trial h1 in trim_codes with saturation, each slicer's score select, the eight-way sum into total_score and the compare with lowest_q in total_plateau, ending at best_start_q. The fine trackers and the sequencer's clip test shared most of it (-1527 and -1144 ps). Four more paths had less than 100 ps of slack: the lock trial of prbs_checker (-309 ps), the saturating error count of register_block (10 ps), the majority test of offset_calibration (36 ps) and the fine h1 choice into register_block (60 ps).

## 3. Cause

The flow maps every adder to a ripple-carry chain of full adders, about 60 ps a bit at the slow corner, and the incrementers to half adders at about 40 ps a bit. Each failing path held two or more such chains, or a 16-bit ones count followed by an adder, between two registers of the same word clock.

## 4. Fix

The score path is cut into word-clock stages. A step is 72 word clocks, and the codes of a step are not needed until its 8 settle words have passed, so the later samples cost nothing but the sweep hand-over below.

- h1_search keeps the trial code and its range flag in registers, loaded from the next sweep state, so the applied codes change on the same clock as the step index.
- trim_codes registers the ten-bit sum of each slicer and decodes saturation and the held code behind the register. The applied codes therefore reach the slicers one word clock into a step, as the first step of each sweep already did, which leaves 7 of the 8 settle words.
- On step_end, count_q takes the step's last word, or 256 for a skipped slicer, and then holds the slicer scores until the next step starts counting. The fine trackers take them one clock after step_end. Pair, half and total sums follow in three registered stages, and the total tracker takes the total four clocks after step_end.
- The sweep choice is taken on the clock after the last total sample, five clocks after the sweep's last step_end. The next sweep's first step holds its timer at 0 until then, so its codes settle as long as in any other step. The trained h1 codes are registered in h1_search, and done follows them three clocks after step_end.
- bringup_sequencer gains StateApply, one clock between the search and the clip test, because the saturation flags now show the trained codes one clock after the sweep ends.
- prbs_checker keeps the expected word in a register and counts the mismatches of each half word into a register, so a lock trial takes five clocks instead of four. The word's error count is added from its two halves one clock later.
- register_block increments the upper eleven bits of the error count beside the low five and selects them by the low carry. The overflow comes from that carry and the all-ones test of the upper bits.
- offset_calibration reads the majority test ones_q + ones > 64 from ones_q alone for each of the five possible word counts, without an adder.

## 5. Results

The worst setup slack of each clock's register paths, and of the paths that failed, is given below (synthesis timing, slow corner, ideal clocks).

| Clock or path | Run 1, before (ps) | Run 6, after (ps) |
|---|---|---|
| rx_word_clk, worst path | -2570.4 | 150.5 |
| total_plateau | -2570.4 | 210.9 |
| fine trackers | -1527.3 | 205.6 |
| trained h1 codes (h1_q in h1_search) | 60.2 | 150.5 |
| applied codes (trim_codes) | -1257.3 at trim_code_o | 151.2 |
| prbs_checker | -308.6 | 275.4 |
| register_block error count | 10.3 | 308.3 |
| offset_calibration | 36.2 | 194.4 |
| rx_clk2, worst path | 163.3 | 160.9 |
| tx_clk2, worst path | 115.1 | 115.1 |
| tx_word_clk, worst path | 450.3 | 469.7 |

The 2 GHz paths are unchanged: rx_gearbox's phase enables at 161 ps and the transmit stream outputs at 115 ps against their interface delays. The stages add 275 flip-flops to the 1,005 of run 1, and the synthesised area grows from 972 to 1,111 um2.

The logic bench passed all 16 cases with no unknown output bits after reset (`signoff sim signoff/gisdq.toml logic`, run build/rtl-timing-logic, model). Training on the model at tt takes 7,000 word clocks instead of 6,987, with the same Vref code, offsets and h1 codes (`signoff sim signoff/gisdq.toml model --corner tt`, run build/rtl-timing-model, schematic): 10 clocks come from the two sweep hand-overs, 2 from the later done and 1 from StateApply. Seven trainings of build/logic/train against a build of the unchanged RTL (tt seeds 1 and 34, ss with the r3 and both r5 settings, the eye-limit channel with the s1 and s3 settings) chose the same codes. Their step scores were equal at every step of the two tt runs, and elsewhere differed only at coarse codes far from the plateau, where the unrolled DFE holds a wrong decision and the checker's lock moment depends on the trial length, and by one error in noise-limited Vref and fine steps of the eye-limit channel, whose sweeps now start five clocks later against the noise.
