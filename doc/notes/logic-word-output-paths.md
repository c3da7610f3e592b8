# Logic: word-clock paths of the smaller logic

## 1. What was run

Each version of rtl/ went through the flow's synthesis step in a private copy of the flow (build/logic-flow, NUM_CORES=2, DFFHQx4_ASAP7_75t_R added to the platform's DONT_USE_CELLS), and OpenSTA timed the netlist on the slow RVT NLDM libraries with the SDC that synthesis wrote (5 % derate, ideal clocks, no wires). Later versions also went through floorplan, placement and the clock tree, and OpenROAD timed 4_cts.odb with both corners defined, propagated clocks and placement wires from the platform's setRC.tcl. Run folders are build/logic-flow/synthN; each synthesis took 33-43 CPU seconds, and floorplan, placement and tree together 3-4 CPU minutes.

## 2. Failures

The table lists each failing path, the run that showed it and its setup slack at the slow corner.

| Path | Run, timing | Slack (ps) |
|---|---|---|
| summed score, total_q, slicer chosen by the step timer | synth1, synthesis | -48.6 |
| summed score, total_q, after the rotation below | synth2, synthesis | -45.8 |
| fine h1 choice into the H1 registers | synth2, synthesis | -31.3 |
| trim codes with sum, saturation and code in one stage | synth5, synthesis | -129.1 |
| register_address_i to register_read_data_o | synth4, tree and wires | -4.5 |
| trim_code_o from the sum register | synth4, tree and wires | 9.8 |
| shared tracker, run length into the best-run update | synth7, tree and wires | 9.5 |

## 3. Causes

- total_q: the timer was decoded twice in front of the twelve-bit adder, once to pick the slicer and once to zero the sum on the first clock.
- Fine h1: the tracker's middle (start plus half the length) and the coarse code minus 8 plus the middle were two adders in series before the clamp.
- One-stage trim codes: the sweep select, the ten-bit sum and the zero and all-ones tests do not fit one word clock, even with the upper half of the sum formed for either carry.
- Read and trim outputs: the output delays are taken against clk_word_o at the port, about 200 ps ahead of the word clock at the flops, so a word output has about 600 ps from the clock at its flop to the port. The read data were combinational from the address, an input taken 200 ps into the word clock.
- Tracker: the extended run length was incremented before it was compared with the best length.

## 4. Fixes

- count_q rotates once around the slicers in the clocks after a step ends, and total_q adds the score at slicer 0, so no select lies before the adder; step_end clears total_q.
- Each tracker keeps the middle of its best run, found beside the error compare as the sample index less half the run length, and the fine code is computed as 8 × coarse + middle − 136 with only its upper five bits in an adder (equal to the former arithmetic for all 1,024 inputs).
- trim_codes keeps the registered sum and registers the saturated code again, so the trim codes leave through the cal select alone. Codes now reach the slicers two word clocks into a step, which leaves 6 of the 8 settle words; flags keep their timing.
- register_block registers its read data, which therefore follow the address by one word clock. The bench's register reads wait that clock.
- The tracker compares the open run's length before its increment (run_length_q >= best_length_q).

The results of the fixed RTL are in doc/notes/logic-reset-style.md.
