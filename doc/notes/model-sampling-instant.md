# Model: sampling instant without pre-cursors

The model and the AMI library each searched the pulse response for the delay of the widest eye conditioned on the previous bit, in two copies of the same loop. The copy in ReadChannel summed only the cursors at and after the delay, so a pre-cursor never closed the eye it saw. On the tt set (ibis/gisdq_rx_tt.params, grid of 64 steps a UI) it took step 458 with an opening of 272.6 mV; with every cursor counted the opening at step 458 is 260.0 mV, and the widest is 262.0 mV at step 455. At ss it took step 463 (249.7 mV, 230.6 mV with pre-cursors) where the widest is 233.6 mV at step 460. At ff both searches give step 452.

Both now call find_sample_index in model/read_channel.cpp, which counts pre-cursors and keeps within two UIs of the pulse's peak. model_test checks it on a pulse with a pre-cursor in either half of the UI before the main cursor, where a search without pre-cursors would take the same step for both.

The model bench at tt (`signoff sim signoff/gisdq.toml model --corner tt`, schematic) gave a model eye of 265.0 mV and 0.925 UI before the change and 263.3 mV and 0.972 UI after it, with the same training (6,987 word clocks, Vref code 15) and a 1e-12 margin of 0.684 and 0.685 UI. Against the transistor lane at tt (267.9 mV, 0.974 UI) the width error fell from 5.0 % to 0.2 %.
