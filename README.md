# gisdq

gisdq is the controller-side DQ slice of a GDDR6-style DRAM interface. One slice receives one read bit and sends one write bit at 16 Gb/s NRZ, single-ended, with a forwarded 4 GHz read clock. It is built on ASAP7 FinFETs at 0.70 V ±5 % for core and I/O supply, from 0 to 105 °C, as a pre-layout design on the kit's predictive models.

The receiver is a quarter-rate design. Four track-and-holds, clocked by the four phases of the forwarded clock, each hold one sample for two unit intervals. Behind each of them two StrongARM slicers speculate on the previous bit, and a select mux driven by the neighbouring phase's decision picks one of them. This forms a loop-unrolled one-tap DFE with no analog summer: each slicer's switched-capacitor trim carries its offset correction and its ±h1 threshold.

## 1. Block diagram

Every block of the data path is a hand-written transistor subcircuit in `blocks/`. The bench parts in `bench/` (channel, pads, DRAM driver and input, clock sources) are not IP.

```
 DRAM POD 40 ohm ── channel 9 dB at 8 GHz ── pad 200 fF ──┬── rx_term 50 ohm to VDDQ
                                                           └── rx_ctle (rx_bias, rx_vref)
                                                                  │
         ck0..ck270 ── clk_buf x4 ──┬── rx_phase x4: rx_th ── rx_slicer sp, sn ── rx_dfe_mux
                                    │                                                  │
                                    ├── clk_div2 ── clk2 (2 GHz) ──┐          rx_retime ── rx_demux ── q0..q7
                                    └──────────────────────────────┴──────────────────────────────────

 t0..t7 (2 Gb/s) ── tx_mux84 ── tx_ser41 ── tx_sst ── pad ── channel ── DRAM input 50 ohm to VDDQ
         ck0..ck270 ── clk_buf x4, clk_div2 (TX)
```

## 2. Results

RESULTS_TABLE

## 3. Use

The project needs `signoff`, the project's sign-off command, with ngspice 45 (OSDI), the ASAP7 kit under `$PDK_ROOT` and Python 3 with numpy, scipy and matplotlib. The last line that `signoff run` prints is its verdict, and only SIGNOFF PASS is signed off. Items that are not met yet are listed in `signoff/pending`; CI prints that list.

On a fresh machine the main job, the whole lane at the typical corner, runs with

```
make lane CORNER=tt
```

and the tests, unit tests and the whole sign-off, pass with

```
bash .ci/run
```

which installs what it uses and then runs `make check`. `make lane` takes tt, ss or ff and rejects any other corner with the list of corners.

## 4. Lane codes

The first lane runs without mismatch and without the logic. Its codes come from `bench/lane_codes.toml`, which `scripts/derive_codes.py` writes from the pulse response of driver, channel and CTLE at each corner (bench `pulse`). Offset codes are 128, the zero threshold, because no mismatch is drawn. The h1 code is half the single-bit response one UI after its peak at the CTLE output, divided by the slicer's threshold step. The Vref code puts rx_vref at the mid-level of the settled POD swing. When the logic and the model exist, these codes will come from training instead.

The forwarded clock's delay against the data is set once, at the centre of the typical eye at the CTLE output, and is written in `benches/lane.py`. It is kept at every corner, as a forwarded clock would be.

## 5. Layout of the project

The folders of the project are listed below.

| Folder | Contents |
|---|---|
| blocks/ | leaf subcircuits, one a file, and the levels rx_phase, rx_top, tx_top, gisdq |
| bench/ | channel, pad, DRAM driver and input, clock sources, lane codes |
| benches/ | signoff benches: lane, channel, ctle, pulse, window |
| measure/ | PRBS alignment, conditioned eye and energy measurements of the lane |
| scripts/ | code derivation and plots |
| signoff/ | configuration, locked limits and the pending list |
| doc/ | design review table, design notes and plots |
| tests/ | unit tests of the measurement code; cases in tests/cases |
