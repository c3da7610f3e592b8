# sampler: binary trim plates out of step with each other

## 1. What was run

The slicer trim was rebuilt with one plate a bit a side, binary capacitors and drivers scaled by fins, in place of the 32 equal cells a side. Each candidate was run by hand in the dac bench deck or in a staircase deck of rx_phase behind the real rx_ctle (schematic, tt, ss and ff), reading the trip points of codes 0, 126 to 129 and 255 and, for the later candidates, every major carry.

## 2. Failure

Four candidates failed before the one kept:

- Plates driven through a single NMOS or PMOS gated by the code (55 devices) never reached the rails. Code 128 tripped above +20 mV and the step from 127 to 128 exceeded 15 mV at tt.
- Plates driven by inverters behind such a gate (71 devices) moved three stages after the slicer clock. Code 126 tripped 10 mV above code 127 at tt.
- Transmission-gate plates with the tail held off until the plates had moved (103 devices) pushed the integration nodes far enough to start the latch on their own. Code 0 tripped near -215 mV with 2 aF units and beyond -310 mV with 3 aF units at tt.
- Transmission-gate plates with the tail on clk, rising plates on riseclk two stages after clk and falling plates on fallclk one stage after it, gave every carry into bits 5 to 7 as 4 to 8.6 mV steps at tt and ss.

## 3. Cause

A bit's kick has to arrive with the same waveform as every other bit's. A gated single device leaves its plate creeping towards a threshold drop, at a rate set by its own load, and the inverter chain came after the decision had begun. In the last candidate the falling plates moved one stage before the rising ones, so each integration node first took a common-mode kick of half the trim. The plates of bits 5 to 7 carry two thirds of their load in the trim capacitor and followed that kick back through it, while the padded plates of bits 0 to 4 did not, so the low bits weighed about 3 % less.

## 4. Fix

riseclk now passes clk through an always-on transmission gate sized to match the fallclk inverter, so rising and falling plates move together and the integration nodes see no common-mode kick. With 6 aF units the dac bench gave steps of 1.0 to 3.1 mV and ranges of 253 to 264 mV either side at tt, ss and ff (signoff sim dac, schematic). The slicer has 103 devices, down from 143: four a plate for 16 plates, eight code inverters and 23 in the StrongARM and its plate clocks. The goal of about 80 was not reached, because the only plates that reach the rails with fewer devices are the gated single devices of the first candidate.
