# Logic: reset test counting outputs of stopped word domains

## 1. What was run

The Icarus reset test (build/logic/reset_test.vvp, `vvp -n`) on the first RTL with synchronous resets in the word domains. The test then held rst_ni low for ten serial clocks, read all 32 register addresses there and again 100 serial clocks after release, and counted unknown output bits.

## 2. Failure

The test reported 2,937 unknown bits, all of them in the reads taken while rst_ni was low: trim codes, cal, Vref code, receive word and read data. The reads after release had none.

## 3. Cause

A divider held in its asynchronous reset gives its word domain no edge, so a synchronous reset there cannot act until the divider runs. Every word-domain output is unknown while rst_ni is low, by design. The plan asks for no unknown output after reset.

## 4. Fix

The test now checks the transmit stream and the word clock output in reset, since their serial clocks run, and every output on each receive serial clock from twelve serial clocks after release (two for the serial synchronisers, two word clocks for the word synchronisers, and margin). The register address steps on each check, so every register is read, ERRORS and the trim codes among them, before any training start: 96 serial clocks idle, then 256 with the checker and the PRBS7 generator enabled by a CTRL write, which runs the checker's pipeline into ERRORS and the elastic buffer into t0..t7.

tests/test_logic_bench.py builds the test on copies of rtl/ that each lose one reset that an output depends on (ERRORS, the t0..t7 stage, the sequencer state); each copy must report unknown bits, and the unchanged copy none. Removing the trim codes' reset leaves no unknown after reset, because the sum stage is reloaded from known registers on the first word clock; the reset stays, as the plan gives it for every register that drives an output.
