<!-- Typed wire-load page for the datasheet tests -->

# gisdq wire-load run

## 2. Margins

The table below is typed.

| Figure | Unit | Corner | Nominal | Doubled | Move | Move % | Limit | At nominal | At doubled |
|---|---|---|---|---|---|---|---|---|---|
| offset.residual_mv | mV | tt | 2.5 | 3 | +0.5 | +20.0 | at most 8 | met | met |
| offset.residual_mv | mV | ss | 3.25 | 6.5 | +3.25 | +100.0 | at most 8 | met | met |
| offset.residual_mv | mV | ff | 2.75 | 4 | +1.25 | +45.5 | at most 8 | met | met |
| offset.raw_mv | mV | tt | 120 | 118 | -2 | -1.7 | stretch reported | reported | reported |
| rl.return_loss_db | dB | tt | 11.5 | 11 | -0.5 | -4.3 | at least 10 | met | met |
| rl.return_loss_db | dB | tt, cscale and rscale crossed | 10.25 | 9.75 | -0.5 | -4.9 | at least 10 | met | missed |

## 3. Scan at ss
