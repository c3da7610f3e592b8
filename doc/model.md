# gisdq receiver model

The C++ model in `model/` stands for the read path of gisdq wherever a run is too long for transistors, such as training by the logic and the 1e-12 bathtub. It takes every parameter from block simulations of the same corner, made by `benches/model_parameters.py` through the signoff header and netlist, and keeps their signs.

## 1. Structure

The DRAM sends PRBS7 (x^7 + x^6 + 1) from seed 0x7F without pause. The CTLE output for the bits b[k] launched k UIs before a sampling instant is

    y = ctle_sign * (pulse_baseline + (vref - vref_reference) * vref_output_per_code + vref_error
                     + sum_k b[k] * pulse(t + k UI))
        - sum_j y_j * dip(j UI)

where the last sum holds the reconnect dips of earlier sampling edges, each scaled by the output sampled at that edge (finding R8 of doc/design_review.rst). Gaussian noise is added to each sample and Gaussian jitter to each sampling instant. The sampling instant is the delay of the widest eye of the pulse response alone, conditioned on the previous bit over one PRBS7 period, with every cursor counted, pre-cursors included. The model and the AMI library take it from one function, find_sample_index in model/read_channel.cpp (doc/notes/model-sampling-instant.md).

Each UI is sampled by phase j mod 4. Its two speculating slicers have thresholds offset + trim(code), where trim is the sum of the code's single-bit weights and zero at code 128, and the select mux takes the sp slicer when the previous decision was 1. Only the muxed decisions leave the model, as from the transistors. With cal = 1 the sample is noise alone, so slicer i trips where trim(code) = -slicer_offset_i. Codes, the Vref code and cal take effect two clk2 cycles after they are given.

The pulse response is fitted by least squares to a transistor PRBS7 run of DRAM driver, channel, pad, termination and CTLE with four T/H loads, because a fitted response matched the transistor eye better than a lone-bit or step response (doc/notes/model-pulse-response.md).

## 2. Parameters

The parameter file holds one `name = value` line each. The names the model reads are listed in `model/parameters.h`, and every name of the file in `benches/model_parameters.py`. The block simulations behind them are listed in the table below, with their CPU time in the tt run that wrote ibis/gisdq_rx_tt.params (74 s in all; 72 s at ss and 73 s at ff).

| Parameters | Simulation | CPU at tt |
|---|---|---|
| pulse_response_mv, pulse_baseline_mv, pad_pulse_response_mv, ctle_* | 128-bit PRBS7 through driver, channel, pad, termination, CTLE and four T/H, fitted from 1.0 ns at the CTLE output and at the pad, and a CTLE transfer fitted between the two pulses | 24 s |
| level_low_mv, level_high_mv, vref_*, ctle_common_mode_v | operating points of the same front end at both data levels, with two spare rx_vref at codes 0 and 31 | 1.8 s |
| dip_response, dip_fraction, dip_time_constant_s | CTLE at the high level with one T/H reconnecting from a shorted hold pair while another samples | 5 s |
| trim_bit_mv_0..7, trim_code_0_mv, trim_code_255_mv | trip points of the sp slicer of one rx_phase at the CTLE output common mode through 176·rscale ohm, each decision started from zero, bisected to 2 mV about code 128 and 4 mV elsewhere (30 decisions) | 44 s |
| sst_pullup_ohm, sst_pulldown_ohm | tx_sst with its pad held at vddq/2 | 0.1 s |

The CTLE transfer from the pad to the differential output is a delay, a zero-pole section and a low pass,

    H(s) = ctle_gain * exp(-s ctle_delay_s) * (1 + s/wz) / ((1 + s/wp1) (1 + s/wp2))

fitted by least squares so that the pad pulse through it matches the CTLE pulse (doc/notes/model-ctle-transfer.md). Only the AMI library reads it. The fits of the corner sets ibis/gisdq_rx_CORNER.params are listed below.

| Figure | tt | ss | ff |
|---|---|---|---|
| DC gain | 0.831 | 0.801 | 0.814 |
| Zero | 1.73 GHz | 1.43 GHz | 2.20 GHz |
| Poles | 5.16, 31.7 GHz | 3.53, 23.5 GHz | 7.73, 32.0 GHz |
| Delay | 6.1 ps | 6.2 ps | 5.5 ps |
| Largest misfit, CTLE pulse (ctle_fit_residual_mv) | 26 mV | 22 mV | 31 mV |
| Largest misfit, pad pulse fit | 2.5 mV | 2.3 mV | 2.7 mV |

## 3. Programs

The make targets and programs of the model are listed in the table below.

| Target or program | Use |
|---|---|
| `make model-build` | builds `build/model/libgisdq_model.a` (MODEL_LIBRARY), `build/model/eye` and `build/model/model_test` |
| `build/model/eye FILE [NAME=VALUE ...] [--bathtub=PATH]` | prints the read eye, conditioned and plain, and margin_1e12_ui with the noise and jitter it assumes |
| `make train CORNER=tt` | runs the model bench at a corner and prints the training trace |
| `python3 scripts/model_cases.py` | writes ibis/gisdq_rx_CORNER.params for tt, ss and ff from the model bench; the AMI library embeds them, and the logic bench and the model tests read them |
| `make model-build` (ami-build) | also builds `ibis/gisdq_rx.so` and writes `ibis/gisdq_rx.ami` (section 5) |
| `make ami-check CORNER=tt` | prints the AMI eye beside the transistor eye of the lane run in build/lane-CORNER, running the lane first when that folder holds no finished run |
| `python3 scripts/plot_ami_eye.py [RUN]` | writes doc/plots/ami_eye_tt.png from a lane run at tt |

## 4. Results

The model's read eye at the CTLE output is compared below with the transistor eye of the lanes at the nominal wire load (cwire 0.15e-15, schematic, mismatch seed 1), build/wireload/0.15e-15/lane-{tt,ss,ff}, written by scripts/wireload.py. Each lane characterises its corner, trains on the model and prints the model eye of its own parameter file beside the transistor eye. Those lanes predate the shared sampling-instant search of section 1, so the table also gives build/model/eye on the same parameter files with the search as it now stands; the model bench at tt (`signoff sim signoff/gisdq.toml model --corner tt`) gives the same 263.3 mV and 0.972 UI. The errors are magnitudes, as the lane prints them.

| Figure | tt | ss | ff |
|---|---|---|---|
| Transistor eye, conditioned (lane, schematic) | 267.9 mV, 0.974 UI | 246.3 mV, 0.970 UI | 240.2 mV, 0.947 UI |
| Model eye, conditioned, in the lane (model) | 265.0 mV, 0.925 UI | 235.3 mV, 0.929 UI | 256.2 mV, 0.959 UI |
| Height and width error in the lane | 1.08 %, 5.04 % | 4.47 %, 4.19 % | 6.65 %, 1.28 % |
| Model eye, conditioned, shared search (model) | 263.3 mV, 0.972 UI | 234.2 mV, 0.977 UI | 256.2 mV, 0.959 UI |
| Height and width error, shared search | 1.70 %, 0.20 % | 4.94 %, 0.70 % | 6.65 %, 1.28 % |
| Margin at 1e-12, 2 mV and 0.01 UI rms, shared search (model estimate) | 0.68 UI | 0.68 UI | 0.68 UI |
| Training, word clocks to done (Vref code 15) | 6,987 | 6,987 | 6,987 |

The training figures are the lanes'. build/logic/train on the same parameter files with the shared search gives the same word clocks and Vref code at all three corners.

The trim is kept linear in its bits. The kick trim is slightly expansive: at code 255 the bits together shift the threshold about 8 % more than their single-bit weights taken about code 128 add up to (246 against 228 mV at tt). Bits 0 to 6 are therefore scaled together so that they add up to code 255, and bit 7 is taken from code 0. Unscaled, the model would step by about 22 mV between codes 127 and 128 at tt, where the transistors step by about 2 mV (bench dac). The model's steps about code 128 are then about 8 % larger than the transistors'. The lane converts its transistor trip codes into offsets through the same linear transfer, so offset codes trained on the model return to those trip codes.

The margin is an estimate from the model over one PRBS7 period with the noise and jitter named, not a measured error rate. The pulse fit leaves a misfit of 15-20 mV on single samples, which is the CTLE's compression that a linear model cannot hold.

The training sweeps and the bathtub at tt are plotted in doc/plots/training_tt.png and doc/plots/bathtub_tt.png (model), made by scripts/plot_training.py and scripts/plot_bathtub.py from a `make train CORNER=tt` run (build/train-tt) that predates the shared search.

## 5. AMI library

`ibis/gisdq_rx.so` is the IBIS-AMI library behind ibis/gisdq.ibs (root name gisdq_rx) and `ibis/gisdq_rx.ami` its parameter file. `make model-build` builds the library from the model's channel, CTLE, dip and trim code compiled with -fPIC, and prints the .ami file with build/ami/ami_file. Both take their parameters from one declaration, model/ami_parameters.inc. The parameter sets of tt, ss and ff (ibis/gisdq_rx_CORNER.params, written by scripts/model_cases.py from the model bench) are built into the library, so it builds from a clean tree without a simulation.

### 5.1 Parameters

The model-specific parameters are listed in the table below.

| Parameter | Usage | Type | Range | Default | Unit | Meaning |
|---|---|---|---|---|---|---|
| corner | In | String | tt, ss, ff | tt | | corner of the embedded parameter set |
| vref_code | In | Integer | 0 to 31 | 16 | code | rx_vref code, which moves the CTLE output mid-level |
| h1_source | In | String | impulse, code | impulse | | origin of the thresholds: half the equalised pulse one UI after the sampling instant, or h1_code |
| h1_code | In | Integer | -128 to 127 | 0 | code | signed H1 register of every slicer, read only when h1_source is code |
| ctle_setting | In | Integer | 0 | 0 | | the CTLE has fixed passives, so it has one setting |
| parameter_file | In | String | path | empty | | parameter file of a characterisation run, in place of the embedded set and the corner |
| sample_delay_s | Out | Float | | | s | sampling instant from the launch of a bit |
| h1_mv | Out | Float | | | mV | half the difference of the two speculating slicers' thresholds |

The reserved parameters are AMI_Version 7.0, Init_Returns_Impulse True, GetWave_Exists True and Ignore_Bits 2.

### 5.2 Calling convention

The impulse response that AMI_Init takes is the channel's at the receiver pad, driver and pad capacitance included, per second on the sample interval, for symbols of ±0.5 about the pad mid-level. The bit time must be the characterised UI (62.5 ps) within 0.1 %, and the sample interval must divide it into 8 or more whole samples. AMI_Init equalises the impulse with the CTLE transfer, and takes the sampling instant from the equalised pulse with find_sample_index, as the model does (section 1), searched within two UIs of the pulse's peak. Each sampling edge holds the pulse less the reconnect dips of the earlier edges and then dips the output itself. With h1_source impulse the thresholds of the speculating pair are ±h1, h1 being half the value held one UI after the sampling instant. With h1_source code they are trim(128 + h1_code) for sp and trim(128 - h1_code) for sn of the characterised trim, code 256 held at 255 as the logic holds it. The returned impulse is the equalised one with its dips, less the difference of the two thresholds from half a UI to one and a half UIs after the sampling instant, so that a tool sees the post-cursor removed at the decision. Aggressor rows get the CTLE and the dips.

AMI_GetWave takes the pad waveform from the start of the simulation, less the pad mid-level. It returns the CTLE output with the mid-level output at vref_code, the reconnect dips and, in each UI, less the threshold that the previous decision selected. The output lags the input by one UI because a dip starts a quarter UI before its sampling edge. The clock times lie half a UI before the sampling instants of the output, ended by -1. The CTLE, dip, decision and clock state carry over from one call to the next, and AMI_Close frees the model.

A missing or garbled parameter string, an unknown or repeated parameter, a value out of its range or list (an unknown corner included), an unreadable or garbled parameter file, an empty or non-finite impulse, an impulse that ends before one UI past the sampling instant while h1_source is impulse, and a bad sample interval or bit time make AMI_Init return 0 with the reason behind the message pointer. AMI_GetWave returns 0 after an AMI_Init that failed and on a non-finite sample. tests/test_ami.py covers each case through ctypes.

### 5.3 What is measured

The CTLE transfer, the dip, the trim, the Vref step and the mid-level come from transistor simulations of the corner (schematic). The sampling instant, h1 and everything the library returns are model. The library adds no noise or jitter, which a tool applies through its own Rx parameters. A linear transfer cannot hold the CTLE's compression, part of which the model's pulse, fitted over PRBS7, holds (doc/notes/model-ctle-transfer.md).

In the output of AMI_GetWave the threshold changes at the boundary between two UIs, so an eye taken over a whole UI sees the next UI's threshold at its last phase.

### 5.4 Results

measure/ami.py runs the library through pyibis-ami's AMIModel on the pad pulse of a parameter set, turned into an impulse, and on the pad waveform of three PRBS7 periods from seed 0x7F. It takes the eye of the AMI_GetWave output about its sampling instants, leaving out the first 42 bits. Since that output already carries the threshold that the previous decision selected, the eye is taken unconditioned, and it stops one phase short of +0.5 UI because the next UI's threshold lands there (section 5.3). A wrong decision against the sent bits fails the measurement. The conditioned eye of the same output is printed as well, as ami_eye_conditioned_mv, and ami_h1_mv stands beside the transistor read_h1_mv. The lane does this on its own parameter file at its trained Vref code, with h1_source impulse, and prints ami_eye_height_mv, ami_eye_width_ui, ami_height_error_pct and ami_width_error_pct against its conditioned transistor eye at the CTLE output. The table below gives the results of scripts/ami_check.py on the lanes build/lane-tt, build/lane-ss and build/lane-ff (mismatch seed 1, Vref code 15, 373 bits compared at each corner, no wrong decision). The lane prints the errors as magnitudes; the table gives them signed, AMI eye less transistor eye.

| Figure | tt | ss | ff |
|---|---|---|---|
| Transistor eye, conditioned (lane, schematic) | 267.8 mV, 0.974 UI | 246.3 mV, 0.970 UI | 240.2 mV, 0.947 UI |
| AMI eye at the decision (model) | 273.4 mV, 0.910 UI | 244.4 mV, 0.894 UI | 258.9 mV, 0.925 UI |
| Height and width error, signed | +2.1 %, -6.6 % | -0.8 %, -7.8 % | +7.8 %, -2.3 % |
| h1 of the transistors and of the library | -6.8, -7.9 mV | +7.5, +5.0 mV | -10.8, -11.8 mV |

The AMI eye is narrower than the conditioned eye because the decision thresholds move at the UI boundary, where the conditioned eye reads the CTLE output alone. With a wrong H1 (h1_source code, h1_code -60, h1 = -122.7 mV) the AMI eye on the tt lane falls to 44.6 mV and 0.35 UI, while the conditioned eye of the same output stays at 273.7 mV, which is why the unconditioned eye is the one compared (doc/notes/model-ami-eye-edge.md). doc/plots/ami_eye_tt.png, made by scripts/plot_ami_eye.py from build/lane-tt, plots both eyes. At ff the AMI eye is 7.8 % taller than the transistor eye, close to the model eye's 6.6 % on the same corner.
