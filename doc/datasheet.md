<!-- Prose written by hand. Each table between a "table" marker and its "end table" marker is written by the script the marker names, from the source it names (make datasheet); edit the prose here and rerun the script for the tables. -->

# gisdq datasheet

## 1. Description

gisdq is the controller-side DQ slice of a GDDR6-style DRAM interface on ASAP7. One slice receives one read bit and sends one write bit at 16 Gb/s NRZ, single-ended, with a forwarded 4 GHz read clock. Core and I/O supplies are 0.70 V ±5 %, and the slice is specified from 0 to 105 °C. It is a pre-layout design on the kit's predictive models: the analog blocks are transistor schematics with estimated wire loads, and only the logic is placed and routed.

The receiver runs at quarter rate. Four track-and-holds, one for each phase of the forwarded clock, each hold a sample for two unit intervals. Two StrongARM slicers behind each of them speculate on the previous bit, and a mux driven by the neighbouring phase's decision selects one, which forms a loop-unrolled one-tap DFE with no analog summer. Each slicer's switched-capacitor trim carries its offset correction and its h1 threshold. The write path serialises eight 2 Gb/s streams 8:4 and 4:1 into an SST driver. The logic calibrates the slicers, trains Vref and h1 on a C++ model of the read path and forms 16-bit words at 1 GHz.

The block diagram below shows the blocks of the analog top. DRAM and channel are bench parts and no part of the IP.

```
 read    DRAM -- channel -- rx_pad --+-- rx_term, 50 ohm to VDDQ
                                     +-- rx_ctle -- rx_th x4 -- rx_slicer x8 -- rx_dfe_mux x4
                                         (rx_bias, rx_vref)                             |
         q0..q7 <-- rx_demux <-- rx_retime <--------------------------------------------+

 clocks  ck0..ck270 -- clk_buf x4 --+-- track-and-holds, slicers, muxes and latches
                                    +-- clk_div2 -- rx_clk2

 write   t0..t7 -- tx_mux84 -- tx_ser41 -- tx_sst -- tx_pad -- channel -- DRAM
         ck0..ck270 -- clk_buf x4 and clk_div2 of the write path -- tx_clk2
```

## 2. Ports

The analog top is the subcircuit gisdq in blocks/gisdq.sp. Its 101 ports are listed below in groups.

| Port | Count | Direction | Description |
|---|---|---|---|
| rx_pad | 1 | input | read data from the DRAM, terminated by 50 ohm to VDDQ |
| tx_pad | 1 | output | write data to the DRAM, SST driver |
| ck0, ck90, ck180, ck270 | 4 | input | forwarded 4 GHz clock in four phases |
| rst_b | 1 | input | reset of both clk_div2, active low |
| cal | 1 | input | ties both CTLE inputs to Vref for offset calibration |
| v0..v4 | 5 | input | rx_vref code, v0 the least significant bit, at VDDQ levels |
| p0_0..p3_7 | 32 | input | trim code bit b of the sp slicer of phase k (pk_b), threshold +h1 |
| n0_0..n3_7 | 32 | input | trim code bit b of the sn slicer of phase k (nk_b), threshold -h1 |
| q0..q7 | 8 | output | eight 2 Gb/s read streams, q0 the earliest bit |
| rx_clk2 | 1 | output | 2 GHz clock of the read streams |
| t0..t7 | 8 | input | eight 2 Gb/s write streams, t0 sent first |
| tx_clk2 | 1 | output | 2 GHz clock of the write streams |
| vdd_rx | 1 | supply | core supply of the read path |
| vddq_rx | 1 | supply | I/O supply of the read path |
| vterm | 1 | supply | I/O supply of the termination alone |
| vdd_tx | 1 | supply | core supply of the write path |
| vddq_tx | 1 | supply | I/O supply of the SST driver |
| vss | 1 | ground | ground |

The logic top is the module gisdq_logic in rtl/gisdq_logic.sv. Its ports are listed below.

| Port | Direction | Width | Description |
|---|---|---|---|
| clk_rx_serial_i | input | 1 | 2 GHz read clock, from rx_clk2 |
| clk_tx_serial_i | input | 1 | 2 GHz write clock, from tx_clk2 |
| rst_ni | input | 1 | reset, active low, synchronised into each clock domain |
| rx_stream_i | input | [7:0] | read streams q0..q7, bit 0 the earliest |
| tx_stream_o | output | [7:0] | write streams t0..t7, bit 0 sent first |
| trim_code_o | output | [Slicers-1:0][7:0] | applied trim code of each slicer, slicer 2k the sp and 2k+1 the sn of phase k |
| cal_o | output | 1 | offset calibration, to cal |
| vref_code_o | output | [4:0] | rx_vref code, to v0..v4 |
| clk_word_o | output | 1 | 1 GHz word clock, divided from the read clock |
| rx_word_o | output | [15:0] | received 16-bit word |
| tx_word_i | input | [15:0] | word to send while the PRBS generator is off |
| register_address_i | input | [4:0] | register word address |
| register_write_i | input | 1 | register write, one access a word clock |
| register_write_data_i | input | [15:0] | register write data |
| register_read_data_o | output | [15:0] | register read data |

## 3. Registers

The register block runs on the receive word clock, with a 5-bit word address and 16-bit data. Read data leave the logic from flops one word clock after their address. Its registers are listed below, with the addresses and reset values of rtl/gisdq_logic_pkg.sv. Unlisted addresses read 0.

| Address | Register | Bits | Reset | Access | Meaning |
|---|---|---|---|---|---|
| 0x00 | CTRL | 3:0 | 0 | read/write | enable (0), start training (1, a strobe that reads 0), PRBS enable (2), force codes (3) |
| 0x01 | STATUS | 7:0 |  | read only | busy (0), done (1), fail (2), time-out (3), failing slicer (6:4), checker locked (7) |
| 0x02 | CLIP | 7:0 |  | read only | one bit a slicer, set when its final applied code saturated |
| 0x03 | VREF | 4:0 | 16 | read/write | trained code of rx_vref |
| 0x04 | TIMEOUT | 15:0 | 16,384 | read/write | word clocks allowed for training |
| 0x05 | ERRORS | 15:0 | 0 | read, write clears | checker error count, saturating |
| 0x08-0x0F | OFFSET0..7 | 7:0 | 128 | read/write | trim code of each slicer after calibration, slicer 2k the sp and 2k+1 the sn of phase k |
| 0x10-0x17 | H1_0..H1_7 | 7:0 | 0 | read/write | trained h1 of each slicer in trim codes, signed |

## 4. Operating conditions

The sign-off corners of signoff/gisdq.limits.toml tie process, supply, temperature and the spread of the ideal resistors and capacitors together, as listed below. Every local net carries the wire load given. Benches that draw mismatch give every device a threshold offset of the sigma given, from fixed seeds.

| Corner | Process | VDD (V) | VDDQ (V) | Temperature (°C) | R scale | C scale | Wire load (fF) | Mismatch sigma (mV) |
|---|---|---|---|---|---|---|---|---|
| tt | tt | 0.700 | 0.700 | 25 | 1 | 1 | 0.15 | 12 |
| ss | ss | 0.665 | 0.665 | 105 | 1.15 | 1.1 | 0.15 | 12 |
| ff | ff | 0.735 | 0.735 | 0 | 0.85 | 0.9 | 0.15 | 12 |

## 5. Results

The tables of this section come from one whole sign-off run, the CI run of commit f2878e8 (`.ci/run` on a clean clone with an empty HOME, 8 cores, 71.7 CPU minutes), whose folder was copied to build/signoff/gisdq for `make datasheet`. Its verdict is given below.

<!-- table run: written by scripts/write_datasheet.py from build/signoff/gisdq -->
| Run | Verdict | Rows met or reported | Faults caught |
|---|---|---|---|
| build/signoff/gisdq | SIGNOFF PASS | 58 of 58 | 4 of 4 |
<!-- end table run -->

Each row of the configuration is given with its limit and its value at each corner where it is held; an empty cell is a corner where it is not. The kind says where a figure comes from:

- schematic: transistor netlists with estimated wire loads, no layout;
- model: the C++ model with parameters simulated at the same corner;
- model against schematic: the model's error against the transistors;
- model estimate: an error rate or margin computed by the model from assumed noise and jitter;
- bench model: the channel, no part of the IP;
- RTL: the logic in simulation;
- routed layout: the logic through its flow.

The run column names the bench's folder in the run, one folder a corner. A crossed row gives the worst of its crossed points at each corner.

A short transient run proves no low error rate. Each error count is given with the bits compared at its corner, from one fixed mismatch draw and on the codes that the logic trained on the model. The margin at 1e-12 is an estimate from the model, with the noise and jitter that section 5.6 lists beside it; it is not a measured rate.

### 5.1 Bit errors

The read and write PRBS7 streams of the transistor lane are compared with the bits sent, as listed below.

<!-- table bits: written by scripts/write_datasheet.py from build/signoff/gisdq -->
| Row | Figure | Limit | tt | ss | ff | Kind | Run | State |
|---|---|---|---|---|---|---|---|---|
| `read_errors_tt` | Read PRBS7 bit errors, trained codes | at most 0 bits | 0 in 136 |  |  | schematic | spec/lane | met |
| `read_bits_tt` | Read PRBS7 bits compared | at least 127 bits | 136 |  |  | schematic | spec/lane | met |
| `write_errors_tt` | Write PRBS7 bit errors | at most 0 bits | 0 in 131 |  |  | schematic | spec/lane | met |
| `write_bits_tt` | Write PRBS7 bits compared | at least 127 bits | 131 |  |  | schematic | spec/lane | met |
| `read_errors` | Read PRBS7 bit errors, trained codes | at most 0 bits | 0 in 136 | 0 in 136 | 0 in 136 | schematic | spec/lane | met |
| `read_bits` | Read PRBS7 bits compared | at least 127 bits | 136 | 136 | 136 | schematic | spec/lane | met |
| `write_errors` | Write PRBS7 bit errors | at most 0 bits | 0 in 131 | 0 in 130 | 0 in 131 | schematic | spec/lane | met |
| `write_bits` | Write PRBS7 bits compared | at least 127 bits | 131 | 130 | 131 | schematic | spec/lane | met |
<!-- end table bits -->

### 5.2 Read path

The read eye, the slicer trim and offset, and the decision window are listed below.

<!-- table read: written by scripts/write_datasheet.py from build/signoff/gisdq -->
| Row | Figure | Limit | tt | ss | ff | Kind | Run | State |
|---|---|---|---|---|---|---|---|---|
| `read_eye_height` | Read eye height at the CTLE output, conditioned on the previous bit | at least 40 mV |  | 246.3 |  | schematic | spec/lane | met |
| `read_eye_width` | Read eye width at the CTLE output, conditioned on the previous bit | at least 0.4 UI |  | 0.9701 |  | schematic | spec/lane | met |
| `residual_offset` | Slicer offset after trim referred to the CTLE output, worst over fixed seeds | at most 8 mV | 2.391 | 2.698 | 2.312 | schematic | spec/offset | met |
| `raw_offset` | Slicer offset before trim referred to the CTLE output, worst over fixed seeds | reported, mV | 124.7 | 108.5 | 134.4 | schematic | spec/offset | reported |
| `dac_range_positive` | Threshold DAC range above zero at the CTLE output | at least 100 mV | 246.1 | 239.7 | 241 | schematic | spec/dac | met |
| `dac_range_negative` | Threshold DAC range below zero at the CTLE output, as a magnitude | at least 100 mV | 249.2 | 242 | 243.1 | schematic | spec/dac | met |
| `trim_range_positive` | Slicer trim range above code 128 at the CTLE output | at least 200 mV | 246.1 | 239.7 | 241 | schematic | spec/dac | met |
| `trim_range_negative` | Slicer trim range below code 128 at the CTLE output, as a magnitude | at least 200 mV | 249.2 | 242 | 243.1 | schematic | spec/dac | met |
| `dac_step` | Largest threshold DAC step | at most 4 mV | 2.321 | 2.022 | 2.856 | schematic | spec/dac | met |
| `dac_monotonic` | Smallest threshold DAC step, negative where the DAC is not monotonic | at least 0 mV | 1.021 | 0.2533 | 0.7379 | schematic | spec/dac | met |
| `trim_end_step` | Largest trim step at codes 0 to 2 and 253 to 255, one slicer, partner held | at most 4 mV | 2.651 | 3.101 | 2.692 | schematic | spec/dac_ends | met |
| `trim_end_monotonic` | Smallest trim step at codes 0 to 2 and 253 to 255, one slicer, partner held | at least 0 mV | 2.039 | 1.729 | 2.032 | schematic | spec/dac_ends | met |
| `trim_end_step_cold_low_supply` | Largest end-code trim step at 0 C, vdd and vddq 0.665 V, worst crossing | at most 4 mV | 2.717 | 3.125 |  | schematic | spec/dac_ends | met |
| `trim_end_step_cold_high_supply` | Largest end-code trim step at 0 C, vdd and vddq 0.735 V, worst crossing | at most 4 mV | 3.054 | 3.267 |  | schematic | spec/dac_ends | met |
| `decision_time_code_0` | Slicer clock edge to output at vdd/2, 5 mV beyond the trip point, code 0 | at most 80 ps | 40.17 | 56.51 | 30.39 | schematic | spec/dac | met |
| `decision_time_code_255` | Slicer clock edge to output at vdd/2, 5 mV beyond the trip point, code 255 | at most 80 ps | 41.14 | 57.5 | 30.86 | schematic | spec/dac | met |
| `slicer_kickback` | Hold-node disturbance by the slicer decisions, partner at an end code | at most 3 mV | 1.498 | 1.71 | 1.041 | schematic | spec/dac | met |
| `decision_window` | Shortest stable window of d0..d3 at rx_retime, transition samples inside +-h1 | at least 120 ps |  | 185.4 | 212.9 | schematic | spec/window | met |
| `decision_window_errors` | Decisions of d0..d3 in the window run that differ from the bits sent | at most 0 bits |  | 0 in 32 | 0 in 32 | schematic | spec/window | met |
<!-- end table read -->

The residual offset holds at the temperature and supply at which calibration ran: the offset bench calibrates and measures at each corner. The trim codes do not follow the die temperature, and with codes held from a calibration at 25 °C the residual of one slicer was seen beyond the specification's 8 mV once the die reached 105 °C (schematic, tt devices, one mismatch draw). Run calibration again after the die temperature has moved.

The dac bench takes each trim step between the two slicers of one phase, sp at one code and sn at the next. The rows trim_end_step to trim_end_step_cold_high_supply take the steps at codes 0 to 2 and 253 to 255 on one slicer, with its partner held at code 128 and at the mirrored code 256 - k (bench dac_ends). The cold rows run at 0 °C with VDD and VDDQ both at 0.665 V or both at 0.735 V, where slow and typical devices make the trim steepest; at all 24 crossings of process, 0 and 105 °C and the two supplies the largest end step was 3.27 mV, and a copy of the dac bench found the whole trim monotonic, its thinnest step the one from code 127 to 128 on one slicer at +0.25 mV (doc/notes/sampler-trim-end-step.md).

The read eye is conditioned on the previous bit, so its width runs from the previous bit's transition, which the speculating slicers resolve, to the next one. Width is the span, within one UI about the best phase, over which some threshold still separates ones from zeros for each previous bit, that threshold taken afresh at each phase; each speculating slicer decides against one fixed threshold, so the eye at the slicers' thresholds is narrower. The model's conditioned eye rows of section 5.6 take the width the same way about the model's sampling instant (model/eye_diagram.h), and its unconditioned rows over all bits. The read eye at the CTLE output at tt is plotted in [plots/read_eye_tt.png](plots/read_eye_tt.png) by scripts/plot_eye.py from a lane run at tt (schematic).

### 5.3 Input and CTLE

The input return loss and the CTLE operating point are listed below, with the rows held at crossed corners (resistors and capacitors spread apart from the devices, and 0 and 105 °C at every process corner; doc/notes/crossed-corners.md).

<!-- table input: written by scripts/write_datasheet.py from build/signoff/gisdq -->
| Row | Figure | Limit | tt | ss | ff | Kind | Run | State |
|---|---|---|---|---|---|---|---|---|
| `return_loss` | Input return loss up to 8 GHz | at least 10 dB | 11.83 | 10.47 | 12.6 | schematic | spec/rl | met |
| `return_loss_crossed_passives` | Input return loss up to 8 GHz, resistors and capacitors crossed, worst crossing | at least 10 dB | 10.4 | 10.47 | 10.32 | schematic | spec/rl | met |
| `return_loss_crossed_temperature` | Input return loss up to 8 GHz at 0 and 105 C, worst crossing | at least 10 dB | 11.82 | 10.45 | 12.6 | schematic | spec/rl | met |
| `ctle_common_mode_low` | CTLE output common mode, lower bound | at least 0.4 V | 0.4725 | 0.4484 | 0.4944 | schematic | spec/ctle | met |
| `ctle_common_mode_high` | CTLE output common mode, upper bound | at most 0.5 V | 0.4725 | 0.4484 | 0.4944 | schematic | spec/ctle | met |
| `ctle_output_resistance` | CTLE output resistance, which sets the T/H reconnect dip | at most 200 ohm | 172.4 | 197.3 | 146.6 | schematic | spec/ctle | met |
| `ctle_output_resistance_crossed_passives` | CTLE output resistance, resistors and capacitors crossed, worst crossing | at most 200 ohm | 198.4 | 197.3 | 198.4 | schematic | spec/ctle | met |
| `ctle_output_resistance_crossed_temperature` | CTLE output resistance at 0 and 105 C, worst crossing | at most 200 ohm | 172.7 | 198.8 | 146.6 | schematic | spec/ctle | met |
<!-- end table input -->

### 5.4 Write path

The write eye at the DRAM input is listed below without a limit, because the write errors of section 5.1 judge the write path. The write path has no equalisation against the 9 dB channel.

<!-- table write: written by scripts/write_datasheet.py from build/signoff/gisdq -->
| Row | Figure | Limit | tt | ss | ff | Kind | Run | State |
|---|---|---|---|---|---|---|---|---|
| `write_eye_height` | Write eye height at the DRAM input, reported | reported, mV | 56.39 | 28.5 | 72.8 | schematic | spec/lane | reported |
| `write_eye_width` | Write eye width at the DRAM input, reported | reported, UI | 0.5167 | 0.3956 | 0.5365 | schematic | spec/lane | reported |
<!-- end table write -->

### 5.5 Energy

The energies of the lane per bit are listed below, with the termination reported apart.

<!-- table energy: written by scripts/write_datasheet.py from build/signoff/gisdq -->
| Row | Figure | Limit | tt | ss | ff | Kind | Run | State |
|---|---|---|---|---|---|---|---|---|
| `rx_energy` | Receiver energy with local clock buffers, termination apart | at most 0.45 pJ/bit | 0.1728 |  |  | schematic | spec/lane | met |
| `rx_energy_stretch` | Receiver energy, stretch goal | at most 0.3 pJ/bit (stretch) | 0.1728 |  |  | schematic | spec/lane | stretch met |
| `termination_energy` | Termination energy, reported apart | reported, pJ/bit | 0.1629 |  |  | schematic | spec/lane | reported |
| `tx_energy` | Transmitter energy from RTL outputs to the pad, reported | reported, pJ/bit | 0.02095 |  |  | schematic | spec/lane | reported |
<!-- end table energy -->

### 5.6 Model and training

The training time, the model's agreement with the transistors and the model's margin at 1e-12 are listed below.

<!-- table model: written by scripts/write_datasheet.py from build/signoff/gisdq -->
| Row | Figure | Limit | tt | ss | ff | Kind | Run | State |
|---|---|---|---|---|---|---|---|---|
| `training_time` | Offset calibration and h1 training by the logic on the model | at most 16,384 word clocks | 7,017 | 7,017 | 7,017 | model | spec/model | met |
| `model_eye_height` | Model against transistors on read eye height | at most 20 % | 1.829 | 4.916 | 6.677 | model against schematic | spec/lane | met |
| `model_eye_width` | Model against transistors on read eye width | at most 20 % | 0.1979 | 0.6915 | 1.243 | model against schematic | spec/lane | met |
| `ami_eye_height` | IBIS-AMI model through pyibis-ami against transistors on read eye height | at most 20 % | 1.91 | 0.7752 | 7.812 | model against schematic | spec/lane | met |
| `ami_eye_width` | IBIS-AMI model through pyibis-ami against transistors on read eye width | at most 20 % | 6.589 | 7.802 | 2.282 | model against schematic | spec/lane | met |
| `margin_1e12` | Horizontal margin at 1e-12, with 0.01 UI rms random jitter and 2 mV rms noise | at least 0.25 UI (stretch) | 0.6849 | 0.676 | 0.6782 | model estimate | spec/model | stretch met |
<!-- end table model -->

The model's own read eye at the CTLE output and the noise and jitter that its 1e-12 margin assumes are listed below, from the model bench's eye.log at each corner of the same run. The margin is an estimate, not a measured rate.

<!-- table model-eye: written by scripts/write_datasheet.py from build/signoff/gisdq -->
| Model figure | tt | ss | ff | Kind |
|---|---|---|---|---|
| Read eye height, conditioned (mV) | 263.3 | 234.2 | 256.2 | model |
| Read eye width, conditioned (UI) | 0.9718 | 0.9768 | 0.9587 | model |
| Read eye height, unconditioned (mV) | 260.7 | 234.1 | 239.2 | model |
| Read eye width, unconditioned (UI) | 0.9039 | 0.8938 | 0.9198 | model |
| Margin at 1e-12 (UI) | 0.6849 | 0.676 | 0.6782 | model estimate |
| Noise assumed (mV rms) | 2 | 2 | 2 | model estimate |
| Jitter assumed (UI rms) | 0.01 | 0.01 | 0.01 | model estimate |
<!-- end table model-eye -->

The AMI eye beside the transistor eye at tt is plotted in [plots/ami_eye_tt.png](plots/ami_eye_tt.png) by scripts/plot_ami_eye.py from a lane run at tt (model and schematic). The training sweeps on the model at tt are plotted in [plots/training_tt.png](plots/training_tt.png) by scripts/plot_training.py, and the model's bathtub at tt in [plots/bathtub_tt.png](plots/bathtub_tt.png) by scripts/plot_bathtub.py, both from a `make train CORNER=tt` run (model, the bathtub a model estimate).

### 5.7 Channel

The channel rows are listed below. The channel is the project's own model of package and board, and no compliance with a standard is claimed.

<!-- table channel: written by scripts/write_datasheet.py from build/signoff/gisdq -->
| Row | Figure | Limit | tt | ss | ff | Kind | Run | State |
|---|---|---|---|---|---|---|---|---|
| `channel_loss` | Insertion loss of the package and board model at 8 GHz, pads apart | at least 9 dB | 9.241 |  |  | bench model | spec/channel | met |
| `channel_pulse` | Ladder pulse response against the inverse FFT of the distributed line's S21 | at most 5 % | 1.507 |  |  | bench model | spec/channel | met |
<!-- end table channel -->

The channel loss is plotted in [plots/channel_loss.png](plots/channel_loss.png) by scripts/plot_channel.py from a channel bench run at tt (bench model).

### 5.8 Logic bench

The logic bench closes its loops around the model, and the reset test runs in Icarus; their rows are listed below.

<!-- table logic: written by scripts/write_datasheet.py from build/signoff/gisdq -->
| Row | Figure | Limit | tt | ss | ff | Kind | Run | State |
|---|---|---|---|---|---|---|---|---|
| `logic_failures` | Failed checks of the logic bench closed around the model | at most 0 checks | 0 |  |  | model | spec/logic | met |
| `logic_cases` | Cases run by the logic bench, one where calibration cannot succeed among them | at least 3 cases | 16 |  |  | model | spec/logic | met |
| `reset_unknowns` | Unknown output bits after reset in Icarus | at most 0 bits | 0 |  |  | RTL | spec/logic | met |
<!-- end table logic -->

### 5.9 Planted faults

Each planted fault is a patch applied to a copy of the project, which the row named must fail. Their states in the run are listed below.

<!-- table faults: written by scripts/write_datasheet.py from build/signoff/gisdq -->
| Fault | Patch | Row | State |
|---|---|---|---|
| calibration_direction | tests/faults/calibration_direction.patch | spec:logic_failures | caught |
| ctle_ports_exchange | tests/faults/ctle_ports_exchange.patch | spec:training_time | caught |
| slicer_trim_exchange | tests/faults/slicer_trim_exchange.patch | spec:dac_monotonic | caught |
| flow_clock_period | tests/faults/flow_clock_period.patch | spec:flow_serial_clock | caught |
<!-- end table faults -->

## 6. Energy and margin budget

`make budget` adds energy and read margin block by block; doc/budget.md gives its method. The budget below was made from the energy bench at each corner (build/budget/energy-CORNER) and the lane, offset, dac and model runs of the CI run named in section 5 (LANE_ROOT and RUNS_ROOT set to build/signoff/gisdq). The energy of each block is listed below.

<!-- table budget-energy: written by scripts/write_datasheet.py from build/budget/budget.csv -->
| Item | Unit | tt | ss | ff | Kind | Run |
|---|---|---|---|---|---|---|
| rx_ctle | pJ/bit | 0.1324 | 0.1003 | 0.1762 | schematic | build/budget/energy-CORNER/spec/energy/CORNER |
| rx_bias | pJ/bit | 0.00458 | 0.003603 | 0.00601 | schematic | build/budget/energy-CORNER/spec/energy/CORNER |
| rx_vref | pJ/bit | 0.001526 | 0.001199 | 0.001978 | schematic | build/budget/energy-CORNER/spec/energy/CORNER |
| rx_clk_buf | pJ/bit | 0.005493 | 0.004651 | 0.006923 | schematic | build/budget/energy-CORNER/spec/energy/CORNER |
| rx_th | pJ/bit | 0.0002264 | 0.0002042 | 0.0002561 | schematic | build/budget/energy-CORNER/spec/energy/CORNER |
| rx_phase_local | pJ/bit | 0.01732 | 0.01497 | 0.02073 | schematic | build/budget/energy-CORNER/spec/energy/CORNER |
| rx_slicer | pJ/bit | 0.009707 | 0.009537 | 0.01086 | schematic | build/budget/energy-CORNER/spec/energy/CORNER |
| rx_dfe_mux | pJ/bit | 0.0007469 | 0.0006871 | 0.0008994 | schematic | build/budget/energy-CORNER/spec/energy/CORNER |
| rx_retime | pJ/bit | 0.0005878 | 0.0005501 | 0.0006538 | schematic | build/budget/energy-CORNER/spec/energy/CORNER |
| rx_demux | pJ/bit | 0.0008347 | 0.0007755 | 0.0009532 | schematic | build/budget/energy-CORNER/spec/energy/CORNER |
| rx_clk_div2 | pJ/bit | 0.0008478 | 0.0007471 | 0.001036 | schematic | build/budget/energy-CORNER/spec/energy/CORNER |
| rx_blocks_sum | pJ/bit | 0.1743 | 0.1373 | 0.2265 | schematic | build/budget/energy-CORNER/spec/energy/CORNER |
| rx_other | pJ/bit | 4.760e-08 | 4.590e-08 | 9.300e-08 | schematic | build/budget/energy-CORNER/spec/energy/CORNER |
| rx_lane | pJ/bit | 0.1728 | 0.1357 | 0.2251 | schematic | build/wireload/0.15e-15/lane-CORNER/spec/lane/CORNER_cwire_1.5e-16 |
| rx_difference | % | 0.8904 | 1.129 | 0.6123 | schematic | build/budget/energy-CORNER/spec/energy/CORNER |
| tx_clk_buf | pJ/bit | 0.004153 | 0.00356 | 0.005303 | schematic | build/budget/energy-CORNER/spec/energy/CORNER |
| tx_clk_div2 | pJ/bit | 0.0008024 | 0.0007137 | 0.0009746 | schematic | build/budget/energy-CORNER/spec/energy/CORNER |
| tx_mux84 | pJ/bit | 0.0007626 | 0.0006971 | 0.0008882 | schematic | build/budget/energy-CORNER/spec/energy/CORNER |
| tx_ser41 | pJ/bit | 0.0006886 | 0.0006048 | 0.0008307 | schematic | build/budget/energy-CORNER/spec/energy/CORNER |
| tx_sst | pJ/bit | 0.01539 | 0.0118 | 0.02068 | schematic | build/budget/energy-CORNER/spec/energy/CORNER |
| tx_blocks_sum | pJ/bit | 0.02179 | 0.01738 | 0.02868 | schematic | build/budget/energy-CORNER/spec/energy/CORNER |
| tx_other | pJ/bit | 0 | 0 | 0 | schematic | build/budget/energy-CORNER/spec/energy/CORNER |
| tx_lane | pJ/bit | 0.02095 | 0.01679 | 0.02755 | schematic | build/wireload/0.15e-15/lane-CORNER/spec/lane/CORNER_cwire_1.5e-16 |
| tx_difference | % | 4.053 | 3.497 | 4.115 | schematic | build/budget/energy-CORNER/spec/energy/CORNER |
| rx_term | pJ/bit | 0.1514 | 0.1263 | 0.1817 | schematic | build/budget/energy-CORNER/spec/energy/CORNER |
| term_blocks_sum | pJ/bit | 0.1514 | 0.1263 | 0.1817 | schematic | build/budget/energy-CORNER/spec/energy/CORNER |
| term_other | pJ/bit | 0 | 0 | 0 | schematic | build/budget/energy-CORNER/spec/energy/CORNER |
| term_lane | pJ/bit | 0.1629 | 0.1361 | 0.1953 | schematic | build/wireload/0.15e-15/lane-CORNER/spec/lane/CORNER_cwire_1.5e-16 |
| term_difference | % | -7.107 | -7.209 | -6.99 | schematic | build/budget/energy-CORNER/spec/energy/CORNER |
| energy_bits | bits | 64 | 64 | 64 | schematic | build/budget/energy-CORNER/spec/energy/CORNER |
<!-- end table budget-energy -->

The margin terms of the read eye are listed below.

<!-- table budget-margin: written by scripts/write_datasheet.py from build/budget/budget.csv -->
| Item | Unit | tt | ss | ff | Kind | Run |
|---|---|---|---|---|---|---|
| read_eye_height | mV | 268.2 | 246.3 | 240.1 | schematic | build/wireload/0.15e-15/lane-CORNER/spec/lane/CORNER_cwire_1.5e-16 |
| half_eye | mV | 134.1 | 123.1 | 120.1 | schematic | build/wireload/0.15e-15/lane-CORNER/spec/lane/CORNER_cwire_1.5e-16 |
| residual_offset | mV | 2.391 | 2.698 | 2.312 | schematic | build/wireload/0.15e-15/offset-CORNER/spec/offset/CORNER_cwire_1.5e-16 |
| kickback | mV | 1.498 | 1.71 | 1.041 | schematic | build/wireload/0.15e-15/dac-CORNER/spec/dac/CORNER_cwire_1.5e-16 |
| reconnect_dip | mV | 7.778 | 7.185 | 6.836 | schematic | build/wireload/0.15e-15/model-CORNER/spec/model/CORNER_cwire_1.5e-16 |
| noise | mV | 14.07 | 14.07 | 14.07 | model | build/wireload/0.15e-15/model-CORNER/spec/model/CORNER_cwire_1.5e-16 |
| jitter | mV | 14.47 | 5.133 | 16.81 | model | build/wireload/0.15e-15/model-CORNER/spec/model/CORNER_cwire_1.5e-16 |
| remainder_1e12 | mV | 93.92 | 92.34 | 78.99 | model | build/wireload/0.15e-15/lane-CORNER/spec/lane/CORNER_cwire_1.5e-16 |
| width_1e12 | UI | 0.7814 | 0.7691 | 0.7565 | model | build/wireload/0.15e-15/lane-CORNER/spec/lane/CORNER_cwire_1.5e-16 |
| model_margin_1e12 | UI | 0.6849 | 0.676 | 0.6782 | model | build/wireload/0.15e-15/model-CORNER/spec/model/CORNER_cwire_1.5e-16 |
| width_difference | UI | 0.09648 | 0.09307 | 0.07828 | model | build/wireload/0.15e-15/lane-CORNER/spec/lane/CORNER_cwire_1.5e-16 |
<!-- end table budget-margin -->

## 7. Wire loads

No analog block is drawn, so the wire-load run of `make wireload` stands in for layout: it doubles the estimated load of every local net and reruns the corner benches. For each figure with a binding limit, the corner that comes nearest to the limit at doubled load is listed below; doc/wireload.md holds every figure, corner and run.

<!-- table wireload: written by scripts/write_datasheet.py from doc/wireload.md -->
| Figure | Unit | Corner | Nominal | Doubled | Limit | At doubled | Kind |
|---|---|---|---|---|---|---|---|
| lane.read_eye_height_mv | mV | ss | 246.3 | 247.9 | at least 40 | met | schematic |
| lane.read_eye_width_ui | UI | ss | 0.9701 | 0.9725 | at least 0.4 | met | schematic |
| lane.read_errors | bits | tt | 0 | 0 | at most 0, at most 0 | met | schematic |
| lane.read_bits | bits | tt | 136 | 136 | at least 127, at least 127 | met | schematic |
| lane.write_errors | bits | tt | 0 | 0 | at most 0, at most 0 | met | schematic |
| lane.write_bits | bits | ss | 130 | 130 | at least 127 | met | schematic |
| lane.model_height_error_pct | % | ff | 6.677 | 6.154 | at most 20 | met | model against schematic |
| lane.model_width_error_pct | % | ff | 1.243 | 1.065 | at most 20 | met | model against schematic |
| lane.ami_height_error_pct | % | ff | 7.812 | 7.396 | at most 20 | met | model against schematic |
| lane.ami_width_error_pct | % | ss | 7.802 | 8.081 | at most 20 | met | model against schematic |
| lane.rx_energy_pj_bit | pJ/bit | tt | 0.1728 | 0.1792 | at most 0.45, stretch at most 0.3 | met, stretch met | schematic |
| offset.residual_mv | mV | ss | 2.698 |  | at most 8 | failed | schematic |
| dac.range_pos_mv | mV | ss | 239.7 | 181.7 | at least 200, at least 100 | missed | schematic |
| dac.range_neg_mv | mV | ss | 242 | 183.6 | at least 200, at least 100 | missed | schematic |
| dac.step_max_mv | mV | tt | 2.321 | 2.331 | at most 4 | met | schematic |
| dac.step_min_mv | mV | ss | 0.2533 | 0.7619 | at least 0 | met | schematic |
| dac.kickback_mv | mV | ss | 1.71 | 1.296 | at most 3 | met | schematic |
| dac.decision_time_code0_ps | ps | ss | 56.51 | 68.62 | at most 80 | met | schematic |
| dac.decision_time_code255_ps | ps | ss | 57.5 | 69.11 | at most 80 | met | schematic |
| rl.return_loss_db | dB | ff, cscale and rscale crossed | 10.32 | 10.32 | at least 10 | met | schematic |
| window.window_min_ps | ps | ss | 185.4 | 172.7 | at least 120 | met | schematic |
| window.decision_errors | bits | ss | 0 | 0 | at most 0 | met | schematic |
| model.train_word_clocks | word clocks | tt | 7,017 | 7,017 | at most 16384 | met | model |
| ctle.ctle_cm_v | V | ff | 0.4944 | 0.4944 | at least 0.4, at most 0.5 | met | schematic |
| ctle.ctle_rout_ohm | ohm | ss, temp crossed | 198.8 | 198.8 | at most 200 | met | schematic |
<!-- end table wireload -->

With doubled wire loads the trim range falls below the project's 200 mV rows at every corner, because the trim plates move more slowly, and the offset bench at ss stopped without a figure on two decisions 17 uV apart (README section 6, doc/notes/sampler-trim-end-step.md). Every other row of the specification holds there.

The margins at ss against wire load are plotted in [plots/wireload_ss.png](plots/wireload_ss.png) by scripts/wireload.py from the same wire-load run (schematic). At ss with 0.45 fF, three times the nominal load, the slice fails in that run (doc/wireload.md, schematic), so its wire-load margin at ss lies between two and three times the estimate.

## 8. Timing of the logic

The logic goes through the kit's OpenROAD flow, which times it at its own slow and fast library corners with a 5 % derate; doc/flow.md gives its settings and constraints. The flow's rows are listed below. No LVS is claimed for the logic, because the flow's `make lvs` fails as installed.

<!-- table flow: written by scripts/write_datasheet.py from build/signoff/gisdq -->
| Row | Figure | Limit | Value | Kind | Run | State |
|---|---|---|---|---|---|---|
| `flow_setup_slack` | Worst setup slack at the slow and fast corners with a 5% derate | at least 0 ps | 38.18 | routed layout | spec/flow | met |
| `flow_hold_slack` | Worst hold slack at the slow and fast corners with a 5% derate | at least 0 ps | 28.34 | routed layout | spec/flow | met |
| `flow_violations` | Detailed-route violations of the routed logic | at most 0 violations | 0 | routed layout | spec/flow | met |
| `flow_derate` | Timing derate applied early and late | at least 5 % | 5 | routed layout | spec/flow | met |
| `flow_serial_clock` | Clock of the eight 2 Gb/s streams as constrained in the flow | at least 2 GHz | 2 | routed layout | spec/flow | met |
| `flow_word_clock` | Word clock as constrained in the flow | at least 1 GHz | 1 | routed layout | spec/flow | met |
<!-- end table flow -->

The routed logic is drawn in [plots/flow_layout.png](plots/flow_layout.png) by scripts/plot_layout.py from a `make flow` run (routed layout).

## 9. Open items

Only SIGNOFF PASS is signed off. The checks of the run ended as listed below.

<!-- table checks: written by scripts/write_datasheet.py from build/signoff/gisdq -->
| Check | Status |
|---|---|
| lock | n/a |
| logic | n/a |
| liberty | n/a |
| arcs | n/a |
| reference | n/a |
| spec | pass |
| rebuilt | n/a |
| goals | n/a |
| faults | pass |
<!-- end table checks -->

The items of signoff/pending, which are not met, are listed below with their reasons. No release is cut while one stands.

<!-- table pending: written by scripts/write_datasheet.py from signoff/pending -->
| Item | Reason |
|---|---|
| `lane_cpu_per_bit` | the lane deck costs 2.2 CPU s a bit at tt, 2.0 at ss and 3.5 at ff in the CI run of f2878e8 on a lightly loaded machine against 3, and the three lanes 27.4 CPU minutes against 40; in the CI run of def467e, with the same decks on a loaded machine, they cost 4.2, 3.8 and 6.5 and 53.5 minutes; ff runs at 1.5 ps, since a 2 or 3 ps step across a clock edge of the kit flip-flops, or of the clock buffers after any source ramp, fails and no retry converges, and step windows around every clock edge moved the write eye by 2 to 3 mUI (doc/notes/lane-fast-corner-step.md sections 5-11, lane-solver-time.md, lane-search-cost.md) |
| `slicer_device_count` | rx_slicer has 103 devices against about 80 planned for the lane's run cost; four smaller plate designs failed (doc/notes/sampler-trim-plate-timing.md) |
| `offset_cpu` | the offset bench took 490-527 CPU s a corner in the CI run of def467e on a loaded machine against 360, and 247-286 in that of f2878e8 on a lightly loaded one, with 23-24 cycles on the 4.8 aF trim (16 seeds, 22-23 cycles in the run of def467e against 25-27 before, 12-19 % fewer iterations, 2 ps steps outside the 4 ps window of each cycle's settling); the hold after each raw jump, narrower brackets and shared raw cycles were priced and not taken, and a 3 ps step everywhere and an 8 ps window moved single residuals beyond their brackets (doc/notes/frontend-offset-cost.md sections 6-8, frontend-offset-time-step.md) |
| `crossed_ctle_peaking` | CTLE peaking 4.98 dB at ss with rscale 0.85 and 9.63 dB at ff with rscale 1.15 against the plan's 6-9 dB; every row holds there (doc/notes/crossed-corners.md) |
| `flow_cpu` | the flow bench took 38.5 CPU minutes in the CI run of def467e on a loaded machine against 30 (49.4 in that of 240ee29), and 17.1 in that of f2878e8 on a lightly loaded one with the same logic and settings: 6,326 cells with one plateau update for the eight slicers and thirteen cell types kept out of synthesis, 31.1 minutes of it in routing, whose first two passes work over the whole design (11.7 and 14.5 CPU minutes, 731 and 31 violations left); its fault stops after synthesis in 0.7 (doc/notes/flow-run-cost.md sections 9-13, logic-shared-plateau-record.md) |
| `ci_cpu` | the CI run of f2878e8 took 71.7 CPU minutes on a lightly loaded machine, within the plan's aim of 120, but those of def467e and e4408b8 took 141.4 and 144.7 on a loaded one, 21 and 25 over it; runs of the same work have differed by up to a sixth on one day (150.0, 157.4 and 175.6 for that of 240ee29) and by half between machine loads, so the aim is not shown to hold on a loaded machine (README section 9) |
| `trim_coverage_long_reach` | /mean/ + 3.5 sigma of the raw offset + h1 + h2 of the long-reach channel comes to 245 mV at ss with doubled wire loads (24.1 + 115.5 measured on the 4.8 aF trim, 80 + 25 plan estimates) against a trim range of 182 mV there; the long-reach mode is not built (doc/notes/frontend-offset-systematic.md, sampler-trim-end-step.md) |
| `second_tap` | the two-tap slice of the plan is not built: rx_tap2_select, sixteen slicers, the H2 registers and the long-reach rows; review findings U1, U4, U5 and U6 wait for it (doc/design_review.rst) |
<!-- end table pending -->
