# Ripple spur against frequency

Model: the start and end edges of pulse A move as they did in the ripple bench's waveforms (the CI run of 23 December 2026 (commit f388c4f), folder build/signoff/upmix/spec), 10 mV at 35 MHz on vdd, with their own amplitude and phase, and are referred to other frequencies through a single pole at the vdd_f filter's tt RC of 21.2 ns. The tank is taken as flat within 100 MHz of 3fLO. The rows at 35 MHz compare the model, with the starts alone and with both edges, against the transistors. Written by `make records`.

| corner | ripple frequency (MHz) | spur at 3fLO +/- f (dBc) |
|---|---|---|
| tt | 1 | -25.7 |
| tt | 1.78 | -25.9 |
| tt | 3.16 | -26.3 |
| tt | 5.62 | -27.6 |
| tt | 10 | -30.1 |
| tt | 17.8 | -33.8 |
| tt | 31.6 | -38.3 |
| tt | 56.2 | -43.2 |
| tt | 100 | -48.1 |
| tt | 35 (model, every edge moving as the starts) | -40.9 |
| tt | 35 (model, starts and ends) | -39.2 |
| tt | 35 (ripple bench, transistors) | -38.6 |
| ss_hot | 1 | -20.0 |
| ss_hot | 1.78 | -20.2 |
| ss_hot | 3.16 | -20.7 |
| ss_hot | 5.62 | -21.9 |
| ss_hot | 10 | -24.4 |
| ss_hot | 17.8 | -28.1 |
| ss_hot | 31.6 | -32.7 |
| ss_hot | 56.2 | -37.5 |
| ss_hot | 100 | -42.4 |
| ss_hot | 35 (model, every edge moving as the starts) | -35.0 |
| ss_hot | 35 (model, starts and ends) | -33.5 |
| ss_hot | 35 (ripple bench, transistors) | -32.5 |
| ss_cold | 1 | -18.4 |
| ss_cold | 1.78 | -18.5 |
| ss_cold | 3.16 | -19.0 |
| ss_cold | 5.62 | -20.2 |
| ss_cold | 10 | -22.7 |
| ss_cold | 17.8 | -26.5 |
| ss_cold | 31.6 | -31.0 |
| ss_cold | 56.2 | -35.9 |
| ss_cold | 100 | -40.8 |
| ss_cold | 35 (model, every edge moving as the starts) | -32.9 |
| ss_cold | 35 (model, starts and ends) | -31.9 |
| ss_cold | 35 (ripple bench, transistors) | -31.2 |
| ff_cold | 1 | -30.4 |
| ff_cold | 1.78 | -30.6 |
| ff_cold | 3.16 | -31.1 |
| ff_cold | 5.62 | -32.3 |
| ff_cold | 10 | -34.8 |
| ff_cold | 17.8 | -38.6 |
| ff_cold | 31.6 | -43.1 |
| ff_cold | 56.2 | -47.9 |
| ff_cold | 100 | -52.9 |
| ff_cold | 35 (model, every edge moving as the starts) | -45.5 |
| ff_cold | 35 (model, starts and ends) | -43.9 |
| ff_cold | 35 (ripple bench, transistors) | -43.8 |
