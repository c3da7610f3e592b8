# Crossed corners

## 1. Crossings

The sign-off corners tie process, supply, temperature and the spread of the ideal resistors and capacitors together. The specification's ranges let them vary apart, so the shortest bench of each front-end block was run once at the four crossings below, outside CI, with `signoff sim signoff/gisdq.toml BENCH --corner C --at NAME=VALUE` and `--out build/sim/frontend-x-*`. Every figure is from the schematic.

| Crossing | Corner | Settings |
|---|---|---|
| Slow cold | ss | temp 0 C |
| Fast hot, low supply | ff | temp 105 C, vdd and vddq 0.665 V |
| Slow, low passives | ss | rscale 0.85, cscale 0.90 |
| Fast, high passives | ff | rscale 1.15, cscale 1.10 |

## 2. Results

The table gives each figure at the crossings next to the sign-off corner of the same process. Pulse cursors are taken from the pulse bench's waveform at the CTLE output: the peak of the single-bit response above the level before it (2 to 3 ns, against the mean of 1.5 to 1.95 ns), and the response one UI after that peak.

| Figure | ss | Slow cold | Slow, low passives | ff | Fast hot, low supply | Fast, high passives | Limit |
|---|---|---|---|---|---|---|---|
| rl: return_loss_db | 10.47 | 10.45 | 12.81 | 12.60 | 12.66 | 10.32 | at least 10 dB |
| ctle: ctle_cm_v | 0.448 | 0.452 | 0.452 | 0.494 | 0.445 | 0.492 | 0.40-0.50 V |
| ctle: ctle_rout_ohm | 197.3 | 198.8 | 145.4 | 146.6 | 145.3 | 198.4 | at most 200 ohm |
| ctle: ctle_dc_gain_db | -1.45 | -0.77 | -1.58 | -0.83 | -1.56 | -0.47 | -2 to 0 dB (plan) |
| ctle: ctle_peaking_db | 6.72 | 7.73 | 4.98 | 7.88 | 6.71 | 9.63 | 6-9 dB (plan) |
| ctle: ctle_current_ma | 2.14 | 2.11 | 2.85 | 3.22 | 2.95 | 2.40 | 2.5 mA (plan) |
| pulse: main cursor, mV | 315.4 | 362.4 | 221.3 | 306.7 | 243.8 | 452.2 | |
| pulse: first post-cursor, mV | 17.3 | 7.4 | 20.0 | -16.5 | 3.4 | -29.5 | |
| offset: residual_mv | 2.59 | 2.23 | 2.36 | 2.40 | 2.26 | 2.39 | at most 8 mV |
| offset: raw_mv | 48.96 | 49.14 | 45.48 | 55.24 | 49.77 | 61.09 | reported |
| window: window_min_ps | | | 191.7 | | | 209.2 | at least 120 ps |
| window: decision_errors | | | 0 of 32 | | | 0 of 32 | |

## 3. Findings

Every row of the specification and of the project that these benches print holds at the four crossings. Two figures come close to their limits, and one target of the plan is missed.

- The CTLE peaking leaves the plan's 6-9 dB at the passive crossings, 4.98 dB at ss with rscale 0.85 and 9.63 dB at ff with rscale 1.15. The zero of the degeneration is set by Rs times Cs, which follows rscale times cscale. At ss with low passives that product is 0.765, so the zero moves up while the slow devices keep gm low, and at ff with high passives it is 1.265 with fast devices. The sign-off corners pair the same products the other way round, where the two effects partly cancel. The first post-cursor, already negative at ff (-16.5 mV), reaches -29.5 mV at ff with high passives, so the h1 that training finds is negative there. The window bench still decides all 32 of its samples at both passive crossings. No change to the CTLE was made, because a degeneration that does not follow rscale and cscale would move every sign-off figure.
- The CTLE output resistance is 198.8 ohm at slow cold and 198.4 ohm at fast with high passives, against the 200 ohm row.
- The return loss is 10.32 dB at fast with high passives, against 10 dB.
- The raw offset's search bracket widens to 8.7 mV at fast with high passives (2.2 to 5.5 mV elsewhere), because the CTLE's slower tail leaves the raw search's large level steps less settled at the hold edge. The residual brackets stay within 0.84 mV.
- With vdd alone at 0.665 V and vddq at 0.735 V at ff and 105 C, the CTLE's DC gain falls to -2.50 dB and its high-level output to 71.5 mV (build/sim/frontend-x-ffhot, first run); the crossing in the table lowers both supplies together.

## 4. Not run

- channel: the bench channel is a bench model that no corner parameter reaches, and signoff refuses `--at` for a deck that does not use the parameter, so its figures (9.24 dB, 1.51 %) are those of every corner.
- pulse at the passive crossings: signoff refuses `--at rscale` for benches/pulse.sp, which does not name it. Both runs were made by hand from the deck that signoff wrote for ss, with the corner's model file, temperature, supplies, rscale and cscale edited in its .param lines (build/sim/frontend-x-*-pulse-hand).
- window at slow cold and fast hot: not run. At about 140 CPU seconds a run it was kept to the two passive crossings.

## 5. Lane at the crossings

The whole lane, the only bench of the transmit blocks and of the read path's retime and demux under data, was run once at each crossing on the revision of the CI run, with `signoff sim signoff/gisdq.toml lane` and the same `--at` settings (schematic, mismatch seed 1, codes trained on the model characterised at the crossing, 184 UI). Every lane row holds at the four crossings, as the table below gives.

| Figure | Slow cold | Fast hot, low supply | Slow, low passives | Fast, high passives | Limit |
|---|---|---|---|---|---|
| Read errors / bits | 0 / 144 | 0 / 144 | 0 / 144 | 0 / 144 | 0 errors |
| Write errors / bits | 0 / 136 | 0 / 137 | 0 / 136 | 0 / 137 | 0 errors |
| Read eye, conditioned | 263.9 mV, 0.983 UI | 161.8 mV, 0.928 UI | 157.1 mV, 0.937 UI | 316.6 mV, 0.974 UI | 40 mV, 0.4 UI |
| Model error, height / width | 4.7 % / 5.3 % | 18.7 % / 2.6 % | 11.6 % / 0.9 % | 7.9 % / 4.6 % | at most 20 % |
| Largest remaining threshold | 3.3 mV | 2.7 mV | 2.3 mV | 3.5 mV | reported |
| Write eye | 43.2 mV, 0.49 UI | 66.7 mV, 0.56 UI | 38.1 mV, 0.43 UI | 64.4 mV, 0.53 UI | reported |
| Training, word clocks | 6,987 | 6,987 | 6,987 | 6,987 | at most 16,384 |
| CPU seconds | 962 | 1,695 | 932 | 1,766 | |

The model's height error comes within 1.3 % of its limit at fast hot with low supply, where the transistor eye is 162 mV and the model's linear pulse response does not follow the CTLE's compression at the lower supply.
