# Ripple spur against frequency

Model: the start and end edges of pulse A move as they did in the ripple bench's waveforms (the CI run of commit 97a2ccf, folder /tmp/ci1/upmix/build/signoff/upmix/spec), 10 mV peak (20 mV peak to peak) at 35 MHz on vdd, with their own amplitude and phase, and are referred to other frequencies through a single pole at the vdd_f filter's tt RC of 21.2 ns. The tank is taken as flat within 100 MHz of 3fLO. The rows at 35 MHz compare the model, with the starts alone and with both edges, against the transistors. Written by `make records`.

| corner | ripple frequency (MHz) | spur at 3fLO +/- f (dBc) |
|---|---|---|
| tt | 1 | -25.8 |
| tt | 1.78 | -25.9 |
| tt | 3.16 | -26.4 |
| tt | 5.62 | -27.6 |
| tt | 10 | -30.1 |
| tt | 17.8 | -33.9 |
| tt | 31.6 | -38.4 |
| tt | 56.2 | -43.2 |
| tt | 100 | -48.2 |
| tt | 35 (model, every edge moving as the starts) | -40.0 |
| tt | 35 (model, starts and ends) | -39.2 |
| tt | 35 (ripple bench, transistors) | -38.6 |
| ss_hot | 1 | -19.9 |
| ss_hot | 1.78 | -20.1 |
| ss_hot | 3.16 | -20.5 |
| ss_hot | 5.62 | -21.7 |
| ss_hot | 10 | -24.2 |
| ss_hot | 17.8 | -28.0 |
| ss_hot | 31.6 | -32.5 |
| ss_hot | 56.2 | -37.4 |
| ss_hot | 100 | -42.3 |
| ss_hot | 35 (model, every edge moving as the starts) | -34.1 |
| ss_hot | 35 (model, starts and ends) | -33.4 |
| ss_hot | 35 (ripple bench, transistors) | -33.0 |
| ss_cold | 1 | -17.7 |
| ss_cold | 1.78 | -17.8 |
| ss_cold | 3.16 | -18.3 |
| ss_cold | 5.62 | -19.5 |
| ss_cold | 10 | -22.0 |
| ss_cold | 17.8 | -25.8 |
| ss_cold | 31.6 | -30.3 |
| ss_cold | 56.2 | -35.1 |
| ss_cold | 100 | -40.1 |
| ss_cold | 35 (model, every edge moving as the starts) | -32.0 |
| ss_cold | 35 (model, starts and ends) | -31.1 |
| ss_cold | 35 (ripple bench, transistors) | -31.3 |
| ff_cold | 1 | -29.7 |
| ff_cold | 1.78 | -29.8 |
| ff_cold | 3.16 | -30.3 |
| ff_cold | 5.62 | -31.5 |
| ff_cold | 10 | -34.0 |
| ff_cold | 17.8 | -37.8 |
| ff_cold | 31.6 | -42.3 |
| ff_cold | 56.2 | -47.2 |
| ff_cold | 100 | -52.1 |
| ff_cold | 35 (model, every edge moving as the starts) | -44.7 |
| ff_cold | 35 (model, starts and ends) | -43.2 |
| ff_cold | 35 (ripple bench, transistors) | -43.2 |
