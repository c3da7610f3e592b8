# Model: trim transfer of a slicer clocked from the bench

The trim characterisation first ran one T/H and one slicer, the slicer clocked straight from a bench source (25 ps ramp through 50 ohm, 15 ps after the hold edge). On the slicer that replaced the 143-device one, it put code 0 at -319 mV and code 255 at +325 mV against code 128 at tt, while the dac bench, which clocks a whole rx_phase through clk_buf, gave -262.5 and +260.8 mV. A hand deck with two slicers on the T/H and a faster 8 ps slicer clock moved both ends past 400 mV.

The trim kick rides on the slicer clock: riseclk follows clk through a transmission gate, so the plates move as fast as the clock edge does, and the kick that the integration nodes keep depends on that edge. A bench edge therefore does not stand in for rx_phase's own two-inverter slicer clock.

The trim search now runs on a whole rx_phase, clocked through 50 ohm at its clk and clkb ports, and reads the sp slicer's q while the sn slicer stays at code 128. Started from an operating point, each decision cost about 2 CPU seconds, half of it in gmin stepping for the latches of rx_phase, and put code 128 at -5.5 mV and code 0 at -275.8 mV against it (tt). Started from zero under uic with the hold edge at 60 ps, the same search put code 128 at +3.5 mV and code 0 at -263.3 mV, within 1 mV of the dac bench's +3.4 and -262.5 mV, at 1.2 CPU seconds a decision (hand decks at tt, schematic). The model bench starts every decision from zero, with the hold edge at 80 ps.
