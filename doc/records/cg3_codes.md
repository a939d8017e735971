# cg3 and the sideband gain against code

Transistor figures and model figures from the codes bench of the CI run of commit 97a2ccf, folder /tmp/ci1/upmix/build/signoff/upmix/spec (schematic leaves, extracted mixer_core), written by `make records`. cg3 is the 3fLO tone over twice the DC input, which equals the 2.41 GHz sideband gain of a baseband sine of the same peak, so the model's cg3 is also its sideband gain. The last column is the sideband bench (code 7, 10 MHz sine).

| corner | code | conduction | cg3 transistors (dB) | cg3 model (dB) | model less transistors (dB) | sideband gain, transistors (dB) |
|---|---|---|---|---|---|---|
| tt | 0 | 0.0045 | -24.49 | -24.86 | -0.37 |  |
| tt | 1 | 0.0065 | -22.48 | -22.88 | -0.40 |  |
| tt | 2 | 0.0105 | -19.88 | -20.27 | -0.40 |  |
| tt | 3 | 0.0142 | -18.14 | -18.55 | -0.42 |  |
| tt | 4 | 0.0235 | -15.17 | -15.69 | -0.53 |  |
| tt | 5 | 0.0343 | -12.92 | -13.50 | -0.58 |  |
| tt | 6 | 0.0523 | -11.14 | -11.83 | -0.69 |  |
| tt | 7 | 0.0826 | -9.83 | -10.47 | -0.64 | -9.79 |
| ss_hot | 0 | 0.0051 | -24.75 | -24.79 | -0.04 |  |
| ss_hot | 1 | 0.0074 | -22.65 | -22.74 | -0.09 |  |
| ss_hot | 2 | 0.0116 | -20.08 | -20.26 | -0.18 |  |
| ss_hot | 3 | 0.0154 | -18.45 | -18.68 | -0.23 |  |
| ss_hot | 4 | 0.0247 | -15.73 | -16.09 | -0.36 |  |
| ss_hot | 5 | 0.0356 | -13.64 | -14.03 | -0.38 |  |
| ss_hot | 6 | 0.0529 | -11.82 | -12.48 | -0.65 |  |
| ss_hot | 7 | 0.0801 | -11.12 | -11.66 | -0.55 | -11.04 |
| ss_cold | 0 | 0.0055 | -22.84 | -23.16 | -0.32 |  |
| ss_cold | 1 | 0.0075 | -21.31 | -21.70 | -0.39 |  |
| ss_cold | 2 | 0.0113 | -19.26 | -19.75 | -0.49 |  |
| ss_cold | 3 | 0.0149 | -17.87 | -18.43 | -0.56 |  |
| ss_cold | 4 | 0.0235 | -15.51 | -16.14 | -0.63 |  |
| ss_cold | 5 | 0.0337 | -13.64 | -14.22 | -0.58 |  |
| ss_cold | 6 | 0.0503 | -11.33 | -11.95 | -0.62 |  |
| ss_cold | 7 | 0.0791 | -9.71 | -10.43 | -0.72 | -9.66 |
| ff_cold | 0 | 0.0048 | -23.75 | -24.33 | -0.58 |  |
| ff_cold | 1 | 0.0068 | -21.90 | -22.45 | -0.56 |  |
| ff_cold | 2 | 0.0107 | -19.41 | -19.99 | -0.59 |  |
| ff_cold | 3 | 0.0144 | -17.69 | -18.34 | -0.65 |  |
| ff_cold | 4 | 0.0238 | -14.64 | -15.41 | -0.77 |  |
| ff_cold | 5 | 0.0349 | -12.54 | -13.26 | -0.72 |  |
| ff_cold | 6 | 0.0536 | -11.27 | -11.99 | -0.72 |  |
| ff_cold | 7 | 0.0853 | -9.53 | -10.24 | -0.71 | -9.49 |
