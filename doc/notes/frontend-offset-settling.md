# Front end: pad level not settled at the hold edge

## 1. What was run

The offset deck at tt with one and three seeds (schematic), stopping once a clock cycle to set the next pad level, and reading the differential CTLE output at the T/H hold edges from the saved waveforms.

## 2. Failure

With the level set 200 ps after the ck source started to fall, 62 ps before the next hold edge, the CTLE output was still moving by up to 10 mV over the last 50 ps, and the bisection brackets came out at 1.3 to 2.0 mV instead of the 0.3 mV that the level steps give. Read exactly at the hold edge, the output also carried a 1.4 mV step of clock feedthrough from the T/H switches.

## 3. Cause

The degeneration zero of the CTLE (285 ohm and 380 fF) leaves a slow tail in its step response, so the output needs well over 100 ps to settle to a new pad level.

## 4. Fix

The bench pauses 140 ps after the ck source starts to fall, once the slicers have decided at every corner, so a new level has 130 ps before the next hold edge, and it reads the output 10 ps ahead of the edge. The sp and sn searches of a seed now run one after the other on their pad, so the level moves by halving steps with one jump between them. The residual brackets of the 32 slicers are 0.16 to 0.61 mV in the sixteen-seed run at tt. The trip is defined by the output read at each step, so a level that has not fully settled widens the bracket but does not bias the result.
