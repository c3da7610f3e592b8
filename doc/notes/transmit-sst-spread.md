# tx_sst: pull-up spread above +25 % at ss

## 1. What was run

A DC bench of tx_sst at tt, ss and ff (a design deck, not committed). It turns one leg of tx_sst fully on through kit buffers, holds the pad at half of vddq and prints the leg resistance. A probe deck before it measured single devices at 0.12 V drain-source.

## 2. Failure

From the schematic, the pull-up is 49.8 ohm at tt, 63.7 ohm at ss (+28 %) and 40.5 ohm at ff (−19 %). The pull-down is 50.3, 62.7 (+25 %) and 41.4 ohm (−18 %). The pull-up misses the +25 % end of the expected span.

## 3. Cause

The linear resistance of one LVT fin moves more than the plan assumed for transistors. The probe gave 8.0, 12.2 and 5.9 kohm a fin for the PMOS (+52 %, −27 %) and 6.0, 8.3 and 4.7 kohm for the NMOS (+39 %, −22 %) at tt, ss and ff. With 16 ohm of PMOS and 34 ohm of resistor the pull-up reaches +28 %. SLVT devices spread only a few percent less.

## 4. Outcome

The split was kept at 500 PMOS fins with 34 ohm and 330 NMOS fins with 32 ohm. Reaching +25 % would take about 650 PMOS fins, with a pre-driver 30 % larger. The write eye at the DRAM input at ss is 251 mV and 0.76 UI in the PRBS7 bench (schematic), so the extra gate load was not spent, and the corner spread stands as stated. A segment trim against a reference remains the way to hold the impedance tighter.
