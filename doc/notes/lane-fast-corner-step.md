# lane: timestep too small at the fast corner

## 1. What was run

The whole lane at ff with the 3 ps step limit that tt and ss run at, with mismatch at seed 1 and the trained codes (signoff sim lane at ff, schematic, the slicer with 103 devices). A second round took the lane deck of build/lane-work/lane-ff-base (the 1 ps run, trained codes 99 to 130) at 3 ps and changed one thing at a time, running each deck to its failure or its end with ngspice on its own.

## 2. Failure

ngspice stopped at 6.12 ns with "Timestep too small ... trouble with node ck0" and exited 0. The bench caught it in the log. The same deck stopped at 1.73 ns with a 2 ps limit, at 2.05 ns at 3 ps with no mismatch, and at 0.23 ns with method=gear at 3 ps. itl4 = 50 changed nothing, a chgtol of 1e-13 failed at the same 2.05 ns, and xmu = 0.4 failed at 0.11 ns. With the first-cut slicer put back into the netlist the gear run stopped at the same 0.23 ns, and with a 1 ps limit it ran through its 0.5 ns.

In the second round the deck stopped at 4.6161 ns, 3.6 ps after a corner of the read data source, while the launch and capture clocks (kit buffer trees into eight kit flip-flops each) were rising through 84 % of vdd. Six "singular matrix" warnings came just before the stop. The table below lists the changes tried on that deck.

| Change at 3 ps | Result |
|---|---|
| none | stop at 4.6161 ns, node ck0 |
| kit cells first in the deck | stop at 4.6161 ns, node xlaunch_tree_0.n_m0_g |
| slice first in the deck | stop at 4.6161 ns, node rx_pad |
| 5 fF on each clock phase net | stop at 7.6161 ns, the same clock edge 3 ns later |
| itl4 = 100 | stop at 4.6161 ns, the same 18,818 iterations |
| rshunt = 1e12 | no singular matrix, stop at 4.6161 ns |
| rshunt = 1e12 and itl4 = 100 | stop at 4.6161 ns |
| pivtol = 1e-20 | stop at 4.6161 ns |
| chgtol = 1e-15 | stop at 3.366 ns, launch clock falling |
| chgtol = 1e-16 | still running after 16 CPU minutes, where the whole deck at 1 ps takes 20; stopped by hand |
| breakpoint 8 ps before each kit clock edge | stop at 4.6161 ns |
| 2 ps limit | stop at 6.98 ns |
| clock and data sources without breakpoints | stop at 0.23 ns; at tt, 0.36 ns |
| a sine on a capacitor of its own, on from 30 to 150 ps after each ck0 edge | past 4.6 ns, still running after 14.5 CPU minutes; stopped by hand |

The row without breakpoints replaced the PULSE clocks and the PWL data by B-sources with fifth-order smoothstep edges of the same 20-80 % time and 50 % instants; its tt deck took the trained codes of build/sheet-clone/build/lane-tt. The last row tried to hold the steps near 1 ps only where the kit cells switch, through the step control's view of a 7 and 9.1 ps sine pair; on a bare capacitor such a sine held the steps to about 1 ps for some periods and not at all for others.

## 3. Cause

The node named is not the cause. ngspice names the first node in creation order that failed its convergence test, and ck0 is the first node of the deck that no source holds; with the kit cells or the slice moved to the top, their first nodes were named instead. The singular matrix named nodes that moved with the order too.

Every stop of the second round fell on a clock edge of the kit buffer trees or flip-flops, 40 to 60 ps after a ck0 edge, or, without breakpoints, on the first clock edges after the start. ngspice's step control takes no notice of these edges: its charge tolerance (chgtol, 10 fC) is far above the charge of a kit cell's extracted nodes (tens of attofarads) and of the slice's wire loads (0.135 fF), so a step is bounded only by the step limit and by source breakpoints. At tt and ss the breakpoints of the clock sources, one every 16 ps, keep the steps short across the ck0 edges that start every burst of switching; without them even tt stopped. At ff the kit trees and flip-flops switch within a few picoseconds, clear of any breakpoint, and a 3 ps step across such an edge fails. The steps cut after it fail too, down to 1e-23 s: no retry converged, whatever the iteration limit, shunt or pivot tolerance. In the ngspice source read (src/osdi/osdiload.c, src/spicelib/analysis/dctran.c), models loaded through OSDI, as BSIM-CMG is here, are evaluated at the last Newton iterate, where the built-in models start a retry from a prediction out of the accepted time points, and the iterate is not reset after a failed step. That would leave each retry where the failed one ended. This part was read, not observed: the ngspice on this machine prints no step trace.

A fix in the bench or the circuit that keeps the figures was not found. The kit cells are the netlists that signoff supplies, and the tighter charge tolerance that got past the edge cost about as much as the 1 ps limit.

## 4. Outcome

The lane and the window bench, whose decks hold the clock buffers with the demux and kit flip-flops, keep a 1 ps limit at ff and use 3 ps at tt and ss. The trip and threshold searches, which hold no kit cell, ran through at 3 ps at ff and keep it. The ff lane at 1 ps ran through, with 13,285 time points and 46,300 iterations for 184 UI against about 5,700 and 22,900 at tt, and its deck cost 1,171 CPU seconds, 6.4 s a bit (build/lane-work/lane-ff-base, signoff sim lane at ff, schematic). At 178 UI it took 12,858 time points and 44,794 iterations (build/lane-work/final-ff).

The window deck at ff ran through at 3 ps once, with 1,563 time points against 3,532 at 1 ps and the shortest window at 211.0 against 211.5 ps (build/lane-work/window-ff-base and a copy of its deck at 3 ps). Its eight kit flip-flops on rx_clk2 switch clear of any breakpoint as the lane's do, so it keeps 1 ps until the cause above is dealt with.

## 5. Kit cells drawn from their schematics, and a 1.5 ps limit

Two more changes were run on the deck of build/lane-work/final-ff, with ngspice on its own (run folder build/cdl-trial, not committed).

| Change | Result |
|---|---|
| kit flip-flops and buffers from the kit's schematic netlist (no layout parasitics), 3 ps | stop at 1.43 ns, node ck0, after a singular matrix at the CTLE output |
| 1.5 ps limit, the cells as supplied | through: 9,275 time points and 34,624 iterations, against 12,858 and 44,794 at 1 ps |

The first row shows that the attofarad nodes of the extracted kit cells are not the whole cause: without them the deck stopped earlier. The second run's waves, measured by the lane's own measure(), gave the same read eye as the 1 ps run (240.13 against 240.17 mV, 0.9469 against 0.9466 UI, no error in 136 bits) and a write eye of 72.80 against 73.08 mV and 0.5365 against 0.5374 UI (131 bits, no error).

The lane, the window bench and the energy bench now run their whole decks at 1.5 ps at ff (deck.MAX_STEP_FAST) and run them again at 1 ps if ngspice stops on a timestep too small (deck.run_transient_steps). The stopped run's log is kept as NAME_stopped_at_1.5ps.log, its CPU time counts in the bench's cpu_seconds, and the lane and window benches print the limit that went through as deck_step_ps. Any other ngspice failure ends the bench as before.

Through signoff at ff (schematic), the lane at 1.5 ps (build/step-work/lane-ff, with the trim characterisation of commit 8fc617e) met every row with the same trip, offset, h1 and Vref codes as the 1 ps run of the CI, 240.13 mV and 0.9469 UI of read eye, 72.80 mV and 0.5365 UI of write eye, no error in 136 read and 131 write bits, in 9,275 time points and 34,624 iterations. The window bench at 1.5 ps (build/step-work/window-ff) gave a shortest window of 211.46 ps against 211.50 ps at 1 ps in the CI, no decision error, in 2,616 time points and 9,231 iterations against 3,532 and 11,637. Both ran with a flow and other benches on the machine, so their CPU seconds (1,231 and 220) are not comparable with the CI's; the iterations fell by 23 % and 21 %.

## 6. A 4 ps limit at the typical corner

The lane deck of the CI run of b7e2655 at tt was run again with a 4 ps limit, with ngspice on its own (build/cdl-trial/tt4, schematic). It took 19,910 iterations and 4,790 time points against 22,081 and 5,469 at 3 ps, 10 % fewer, and moved the write eye's width from 0.517 to 0.525 UI, its height from 56.4 to 56.8 mV and the read eye's h1 from -5.9 to -6.9 mV, with no error in either stream. A tenth of the deck's iterations is not worth a write eye that moves by 1.7 % more than the 3 ps limit already moves it against 1 ps, so tt and ss keep 3 ps.
