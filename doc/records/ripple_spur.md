# Ripple spur against frequency

Model: pulse edges moved by the ripple bench's path_ps_per_mv (the CI run of 23 December 2026 (commit 24e4e28), folder build/signoff/upmix/spec), referred through a single pole at the vdd_f filter's tt RC of 21.2 ns, for a 10 mV tone on vdd. The tank is taken as flat within 100 MHz of 3fLO. The model moves every edge together (phase modulation), while the transistors also modulate the widths, so it reads low where the two meet at 35 MHz. Written by `make records`.

| corner | ripple frequency (MHz) | spur at 3fLO +/- f (dBc) |
|---|---|---|
| tt | 1 | -27.7 |
| tt | 1.78 | -27.9 |
| tt | 3.16 | -28.3 |
| tt | 5.62 | -29.6 |
| tt | 10 | -32.0 |
| tt | 17.8 | -35.8 |
| tt | 31.6 | -40.3 |
| tt | 56.2 | -45.2 |
| tt | 100 | -50.1 |
| tt | 35 (model) | -41.2 |
| tt | 35 (ripple bench, transistors) | -38.0 |
| ss_hot | 1 | -21.8 |
| ss_hot | 1.78 | -22.0 |
| ss_hot | 3.16 | -22.5 |
| ss_hot | 5.62 | -23.7 |
| ss_hot | 10 | -26.2 |
| ss_hot | 17.8 | -30.0 |
| ss_hot | 31.6 | -34.5 |
| ss_hot | 56.2 | -39.3 |
| ss_hot | 100 | -44.3 |
| ss_hot | 35 (model) | -35.3 |
| ss_hot | 35 (ripple bench, transistors) | -31.8 |
| ss_cold | 1 | -19.8 |
| ss_cold | 1.78 | -19.9 |
| ss_cold | 3.16 | -20.4 |
| ss_cold | 5.62 | -21.6 |
| ss_cold | 10 | -24.1 |
| ss_cold | 17.8 | -27.9 |
| ss_cold | 31.6 | -32.4 |
| ss_cold | 56.2 | -37.3 |
| ss_cold | 100 | -42.2 |
| ss_cold | 35 (model) | -33.3 |
| ss_cold | 35 (ripple bench, transistors) | -30.0 |
| ff_cold | 1 | -32.2 |
| ff_cold | 1.78 | -32.4 |
| ff_cold | 3.16 | -32.8 |
| ff_cold | 5.62 | -34.0 |
| ff_cold | 10 | -36.5 |
| ff_cold | 17.8 | -40.3 |
| ff_cold | 31.6 | -44.8 |
| ff_cold | 56.2 | -49.7 |
| ff_cold | 100 | -54.6 |
| ff_cold | 35 (model) | -45.7 |
| ff_cold | 35 (ripple bench, transistors) | -43.4 |
