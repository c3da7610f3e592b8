# Model: pulse response of the read channel

Three ways of taking the read channel's response at the CTLE output were tried on hand decks at tt (schematic, T/H loads held static) and compared through the conditioned eye of measure/eye.py over PRBS7. The transistor run of the same deck gave 259 mV and 0.81 UI, and the lane gave 261 mV and 0.98 UI.

The response to a lone 1 among 0s gave 302 mV and 0.89 UI. The step response, taken as a rising or a falling step and differenced over one UI, gave 299 mV and 0.74 UI, or 219 mV and 0.76 UI, because the CTLE output had not settled 2.4 ns after the step (the falling step still lay 21 mV above the settled low level) and a step response carries that tail into every bit. The CTLE compresses a long run of equal bits more than a lone bit: a lone bit summed over its response reaches 393 mV against about 305 mV between the settled levels.

The model therefore takes a pulse response fitted by least squares to a PRBS7 run of 160 bits (40 cursors a phase, 64 phases a UI, the first 1.2 ns left out). That fit gave 264 mV and 0.91 UI on the hand deck, with a largest misfit of 17 mV, and 266 mV and 0.94 UI in the model bench at tt.

To save CPU time the bench now simulates 128 bits and fits from 1.0 ns. Refitted on the first 128 bits of the 160-bit tt run, the model eye moved from 265.9 to 265.2 mV and from 0.943 to 0.939 UI.
