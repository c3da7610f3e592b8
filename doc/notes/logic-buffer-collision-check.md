# Logic bench: pointer collision in the transmit buffer

The first s5_late_read_clock case checked only that the PRBS7 words leaving the transmit gearbox had no gap or repeat. On a copy whose read pointer ran from reset four entries behind the write pointer, without waiting for the synchronised flag, the case still passed. In a zero-delay simulation the two word clocks have the same frequency, so a read that lands on the entry being written takes either the new word or the word eight entries old, the same choice on every clock, and the stream stays whole. In silicon the same read would break setup on the entry's flip-flops.

The case now also records the distance from the write pointer to the read pointer on every simulation step once the read side runs, and requires it to stay within 3 to 5 entries. The copy without the hold gave 0 to 7 entries with the transmit clock starting 6,500 ps after the receive clock and failed; the design gives 3 to 4 entries at every start delay tried (0 to 16 ticks of 62.5 ps, and 40 to 160 ticks).
