# sampler: switched load capacitors could not make an even 8-bit trim

## 1. What was run

The first trim put binary capacitors from each integration node to ground through NMOS switches, with complementary codes on the two nodes. A prototype with an ideal capacitor imbalance was swept by bisection at tt, ss and ff (schematic), and the switch parasitics were worked out by hand.

## 2. Failure

The range was ample (about ±340 mV at tt with 8 fF in all), but the threshold steepened towards the end codes, to about three times the centre slope, which gave 6 to 8 mV a step near codes 0 and 255. A switched-off capacitor still loads its node through the 0.15 fF wire load of its floating bottom plate, so the low bits kept only 15 to 40 % of their weight and the major carries would have stepped by several codes.

## 3. Cause

The threshold follows the ratio of the two node capacitances, which is not linear in the code near the ends. The off-state residue of a bit is C·Cb/(C + Cb), with Cb the bottom-plate wire and switch capacitance, which does not scale with the bit. Sizes could be corrected for the nominal wire load, but doubling cwire would then move the step at code 128 by about 16 codes.

## 4. Fix

The trim was changed to a charge kick from plates that are always driven, so that neither the wire load nor the code changes the load on the integration nodes (see the kick notes).
