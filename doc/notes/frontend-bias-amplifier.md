# Front end: rx_bias error amplifier offset and slow power-up

## 1. What was run

The CTLE and rx_bias together in a development AC deck at tt, ss and ff, printing the replica drain against its target, and a transient that ramps vdd from 0 in 2 ns, then steps it by 20 mV at 30 ns.

## 2. Failure

After the CTLE tails grew to 200 fins, nbias fell to 0.36 V and the 4-fin-load amplifier left the replica drain 3.4 to 5.3 mV below its target. A 1-fin PMOS load flipped the error to +5.8 mV at ss. At 5 uA into 500 fF the loop was slew-limited: at ss the output common mode was still 16 mV from its final value 29 ns after power-up.

## 3. Cause

The 5-transistor amplifier settles where its output equals the mirror node only if the two sides match; with nbias 30 mV below the mirror node and a gain near 10, the input error was several millivolts. The small tail current and large decap set the slew rate.

## 4. Fix

The amplifier now has 8-fin lvt inputs, 6-fin lvt loads, a 10 kohm tail resistor (about 20 uA) and 150 fF on nbias. Its gain is 13-16, the replica drain sits 2.8, 3.1 and 4.6 mV below its target at tt, ss and ff, and the target divider is set to 0.679 vdd to absorb it. After a 2 ns supply ramp the common mode is within 1 mV of its final value in 3.8, 5.3 and 3.0 ns at tt, ss and ff, with no ringing after the supply step. The tail is a resistor, so the loop has no zero-current state and no start-up circuit was added.
