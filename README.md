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

The table below gives the figures of the first lane. Every figure comes from the schematic (transistor netlists with estimated wire loads, no layout), from the bench named beside it; no figure here comes from a model yet. The lane carries no mismatch, and its bit counts prove bit order and eye shape, not a low error rate.

| Figure | tt | ss | ff | Limit | Run |
|---|---|---|---|---|---|
| Read PRBS7 errors / bits compared | 0 / 160 | 0 / 160 | 0 / 160 | 0 errors, at least 127 bits | lane |
| Write PRBS7 errors / bits compared | 0 / 153 | 0 / 152 | 0 / 153 | 0 errors, at least 127 bits | lane |
| Read eye at the CTLE output, conditioned on the previous bit | 261 mV, 0.98 UI | 231 mV, 0.99 UI | 243 mV, 0.95 UI | 40 mV, 0.4 UI at ss | lane |
| Write eye at the DRAM input | 58 mV, 0.52 UI | 21 mV, 0.33 UI | 80 mV, 0.57 UI | reported | lane |
| Receiver energy, local clock buffers included | 0.166 pJ/bit | 0.134 pJ/bit | 0.211 pJ/bit | 0.45 pJ/bit at tt | lane |
| Termination energy, reported apart | 0.161 pJ/bit | 0.134 pJ/bit | 0.193 pJ/bit | reported | lane |
| Transmitter energy, RTL outputs to pad | 0.021 pJ/bit | 0.017 pJ/bit | 0.028 pJ/bit | reported | lane |
| Channel insertion loss at 8 GHz | 9.24 dB | same | same | at least 9.0 dB | channel |
| Channel pulse against the distributed line | 1.51 % | same | same | at most 5 % | channel |
| CTLE output common mode | 0.472 V | 0.448 V | 0.494 V | 0.40-0.50 V | ctle |
| CTLE DC gain / peaking at 8 GHz | -0.99 / 7.91 dB | -1.45 / 6.74 dB | -0.83 / 7.89 dB | -2 to 0 dB / 6-9 dB | ctle |
| CTLE output resistance | 172 ohm | 197 ohm | 147 ohm | at most 200 ohm | ctle |
| CTLE supply current | 2.59 mA | 2.14 mA | 3.22 mA | 2.5 mA planned | ctle |
| Shortest d_k stable window, transition samples inside +-h1 | 205 ps | 189 ps | 215 ps | at least 120 ps at ss and ff | window |

The read eye is conditioned on the previous bit, so its width runs from the previous bit's transition, which the speculating slicers resolve, to the next one. The write eye has no equalisation against the 9 dB channel. The plots `doc/plots/channel_loss.png` and `doc/plots/read_eye_tt.png` come from the channel bench and the tt lane, made by `scripts/plot_channel.py` and `scripts/plot_eye.py`.

Rows of the specification that no bench measures yet (return loss, trim DAC, residual offset, training, model and IBIS-AMI agreement, logic and flow) are listed in `signoff/pending`.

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

The first lane runs without mismatch and without the logic, so its codes are not trained. They come from `bench/lane_codes.toml`, which `scripts/derive_codes.py` writes from the pulse response of driver, channel and CTLE at each corner (bench `pulse`, schematic). Offset codes are 128 because no mismatch is drawn. The h1 code is half the single-bit response one UI after its peak at the CTLE output, divided by the slicer's threshold step of 0.91 mV a code. That step was measured at tt only, by bisection in the window bench, and is used at ss and ff too until the dac bench measures it there. The Vref code puts rx_vref at the mid-level of the POD swing settled at the pad. Once the logic and the model exist, training on the model will set these codes.

The forwarded clock's delay against the read data is set once, at the centre of the typical eye at the CTLE output, and written in `benches/lane.py` (`CLOCK_DELAY`). It is kept at every corner, as a forwarded clock would be.

## 5. Run cost

The lane deck holds about 2,600 BSIM-CMG instances, 440 of them in kit cells, and the eight slicers alone hold 1,140. At tt it costs about 7.2 CPU seconds a simulated bit (lane at tt, 1,443 s for 200 UI), against a goal of 1.5. Three steps, each recorded in doc/notes/lane-solver-time.md, brought it down from about 40: the KLU solver, then looser absolute tolerances for the kit cells' parasitic nodes, then a shorter preamble. The slicers have since grown to their charge-kick trim, which raised the cost from 5.5 to 7.2 seconds a bit. The rest is transistor count, above all in the eight slicers with their trim drivers, and stays open in `signoff/pending`.

## 6. Layout of the project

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
