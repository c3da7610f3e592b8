# gisdq receiver model

The C++ model in `model/` stands for the read path of gisdq wherever a run is too long for transistors, such as training by the logic and the 1e-12 bathtub. It takes every parameter from block simulations of the same corner, made by `benches/model_parameters.py` through the signoff header and netlist, and keeps their signs.

## 1. Structure

The DRAM sends PRBS7 (x^7 + x^6 + 1) from seed 0x7F without pause. The CTLE output for the bits b[k] launched k UIs before a sampling instant is

    y = ctle_sign * (pulse_baseline + (vref - vref_reference) * vref_output_per_code + vref_error
                     + sum_k b[k] * pulse(t + k UI))
        - sum_j y_j * dip(j UI)

where the last sum holds the reconnect dips of earlier sampling edges, each scaled by the output sampled at that edge (design-review R8). Gaussian noise is added to each sample and Gaussian jitter to each sampling instant. The sampling instant is the centre of the conditioned eye of the pulse response alone.

Each UI is sampled by phase j mod 4. Its two speculating slicers have thresholds offset + trim(code), where trim is the sum of the code's single-bit weights and zero at code 128, and the select mux takes the sp slicer when the previous decision was 1. Only the muxed decisions leave the model, as from the transistors. With cal = 1 the sample is noise alone, so slicer i trips where trim(code) = -slicer_offset_i. Codes, the Vref code and cal take effect two clk2 cycles after they are given.

The pulse response is fitted by least squares to a transistor PRBS7 run of DRAM driver, channel, pad, termination and CTLE with four T/H loads, because a fitted response matched the transistor eye better than a lone-bit or step response (doc/notes/model-pulse-response.md).

## 2. Parameters

The parameter file holds one `name = value` line each. The names the model reads are listed in `model/parameters.h`, and every name of the file in `benches/model_parameters.py`. The block simulations behind them are listed in the table below, with their CPU time in the tt run that wrote tests/cases/model_tt.params (70 s in all; 68 s at ss and 63 s at ff).

| Parameters | Simulation | CPU at tt |
|---|---|---|
| pulse_response_mv, pulse_baseline_mv | 128-bit PRBS7 through driver, channel, pad, termination, CTLE and four T/H, fitted from 1.0 ns | 23 s |
| level_low_mv, level_high_mv, vref_*, ctle_common_mode_v | operating points of the same front end at both data levels, with two spare rx_vref at codes 0 and 31 | 1.6 s |
| dip_response, dip_fraction, dip_time_constant_s | CTLE at the high level with one T/H reconnecting from a shorted hold pair while another samples | 4 s |
| trim_bit_mv_0..7, trim_code_0_mv, trim_code_255_mv | trip points of the sp slicer of one rx_phase at the CTLE output common mode through 176·rscale ohm, each decision started from zero, bisected to 2 mV about code 128 and 4 mV elsewhere (30 decisions) | 42 s |
| sst_pullup_ohm, sst_pulldown_ohm | tx_sst with its pad held at vddq/2 | 0.2 s |

## 3. Programs

The make targets and programs of the model are listed in the table below.

| Target or program | Use |
|---|---|
| `make model-build` | builds `build/model/libgisdq_model.a` (MODEL_LIBRARY), `build/model/eye` and `build/model/model_test` |
| `build/model/eye FILE [NAME=VALUE ...] [--bathtub=PATH]` | prints the read eye, conditioned and plain, and margin_1e12_ui with the noise and jitter it assumes |
| `make train CORNER=tt` | runs the model bench at a corner and prints the training trace |
| `python3 scripts/model_cases.py` | writes tests/cases/model_tt.params, model_ss.params and model_ff.params from the model bench |

## 4. Results

The model's read eye at the CTLE output is compared below with the transistor lane's figures (schematic, no mismatch). The model figures come from the model bench runs that wrote tests/cases/model_CORNER.params, with the training on the model by build/logic/train at the same parameters.

| Figure | tt | ss | ff |
|---|---|---|---|
| Model eye, conditioned | 265.0 mV, 0.925 UI | 235.3 mV, 0.929 UI | 256.2 mV, 0.959 UI |
| Transistor eye, conditioned (lane) | 261 mV, 0.98 UI | 231 mV, 0.99 UI | 243 mV, 0.95 UI |
| Height and width error | +1.5 %, -5.6 % | +1.9 %, -6.1 % | +5.4 %, +0.9 % |
| Margin at 1e-12, 2 mV and 0.01 UI rms (model estimate) | 0.68 UI | 0.68 UI | 0.68 UI |
| Training, word clocks to done | 6,987 | 6,987 | 6,987 |

The trim is kept linear in its bits. The kick trim is slightly expansive: at code 255 the bits together shift the threshold 8-10 % more than their single-bit weights taken about code 128 add up to (263 against 240 mV at tt). Bits 0 to 6 are therefore scaled together so that they add up to code 255, and bit 7 is taken from code 0. Unscaled, the model stepped by about 24 mV between codes 127 and 128, where the transistors step by about 2 mV (bench dac). The model's steps about code 128 are then about 10 % larger than the transistors'. The lane converts its transistor trip codes into offsets through the same linear transfer, so offset codes trained on the model return to those trip codes.

The margin is an estimate from the model over one PRBS7 period with the noise and jitter named, not a measured error rate. The pulse fit leaves a misfit of 15-20 mV on single samples, which is the CTLE's compression that a linear model cannot hold.

The training sweeps and the bathtub at tt are plotted in doc/plots/training_tt.png and doc/plots/bathtub_tt.png, made from the same tt run by scripts/plot_training.py and scripts/plot_bathtub.py.
