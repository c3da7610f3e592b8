# sampler: track-and-hold dummies stopped the four-phase operating point

## 1. What was run

A deck put four rx_phase instances on one 200 ohm source with clk_buf clocks, the select ring closed and kit inverters on each d, and ran a PRBS7 transient (schematic, tt).

## 2. Failure

The operating point failed after gmin and source stepping, with singular-matrix warnings on the internal drain and thermal nodes of the rx_th dummies, and the transient aborted at its first point. The single-phase decks had shown the same warnings but had converged.

## 3. Cause

Each half-size dummy had its drain and source on the hold node. In the OSDI model such a device leaves internal nodes without a defined conductance, and with four track-and-holds the solver could not recover. The same deck converged with the dummies taken out.

## 4. Fix

Each dummy source now returns to the hold node through a 1 ohm strap (scaled by rscale, with its own wire load), which is electrically the same node and gives the solver a path. A hand operating point of the same deck then converged, but the transient operating point under signoff sim still failed at tt and ff. The four-phase deck now starts its transient from zero (uic) and has not yet been rerun, so this failure is open. The strap nets lowered the tracking bandwidth by about 4 % (th_ac, 34.96 GHz against 36.60 GHz at tt).
