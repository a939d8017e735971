# Ripple spur against frequency

Model: the start and end edges of pulse A move as they did in the ripple bench's waveforms (the CI run of 23 December 2026 (commit 24e4e28), folder build/signoff/upmix/spec), 10 mV at 35 MHz on vdd, with their own amplitude and phase, and are referred to other frequencies through a single pole at the vdd_f filter's tt RC of 21.2 ns. The tank is taken as flat within 100 MHz of 3fLO. The rows at 35 MHz compare the model, with the starts alone and with both edges, against the transistors. Written by `make records`.

| corner | ripple frequency (MHz) | spur at 3fLO +/- f (dBc) |
|---|---|---|
| tt | 1 | -26.0 |
| tt | 1.78 | -26.2 |
| tt | 3.16 | -26.6 |
| tt | 5.62 | -27.9 |
| tt | 10 | -30.4 |
| tt | 17.8 | -34.1 |
| tt | 31.6 | -38.6 |
| tt | 56.2 | -43.5 |
| tt | 100 | -48.4 |
| tt | 35 (model, every edge moving as the starts) | -41.2 |
| tt | 35 (model, starts and ends) | -39.5 |
| tt | 35 (ripple bench, transistors) | -38.0 |
| ss_hot | 1 | -20.4 |
| ss_hot | 1.78 | -20.5 |
| ss_hot | 3.16 | -21.0 |
| ss_hot | 5.62 | -22.2 |
| ss_hot | 10 | -24.7 |
| ss_hot | 17.8 | -28.5 |
| ss_hot | 31.6 | -33.0 |
| ss_hot | 56.2 | -37.9 |
| ss_hot | 100 | -42.8 |
| ss_hot | 35 (model, every edge moving as the starts) | -35.3 |
| ss_hot | 35 (model, starts and ends) | -33.9 |
| ss_hot | 35 (ripple bench, transistors) | -31.8 |
| ss_cold | 1 | -18.8 |
| ss_cold | 1.78 | -19.0 |
| ss_cold | 3.16 | -19.5 |
| ss_cold | 5.62 | -20.7 |
| ss_cold | 10 | -23.2 |
| ss_cold | 17.8 | -26.9 |
| ss_cold | 31.6 | -31.5 |
| ss_cold | 56.2 | -36.3 |
| ss_cold | 100 | -41.3 |
| ss_cold | 35 (model, every edge moving as the starts) | -33.3 |
| ss_cold | 35 (model, starts and ends) | -32.3 |
| ss_cold | 35 (ripple bench, transistors) | -30.0 |
| ff_cold | 1 | -30.6 |
| ff_cold | 1.78 | -30.8 |
| ff_cold | 3.16 | -31.3 |
| ff_cold | 5.62 | -32.5 |
| ff_cold | 10 | -35.0 |
| ff_cold | 17.8 | -38.8 |
| ff_cold | 31.6 | -43.3 |
| ff_cold | 56.2 | -48.1 |
| ff_cold | 100 | -53.1 |
| ff_cold | 35 (model, every edge moving as the starts) | -45.7 |
| ff_cold | 35 (model, starts and ends) | -44.1 |
| ff_cold | 35 (ripple bench, transistors) | -43.4 |
