# cg3 and the sideband gain against code

Transistor figures and model figures from the codes bench of the CI run of commit 42e7e7e, folder /tmp/ci4/main/build/signoff/upmix/spec (schematic leaves, extracted mixer_core), written by `make records`. cg3 is the 3fLO tone over twice the DC input, which equals the 2.41 GHz sideband gain of a baseband sine of the same peak, so the model's cg3 is also its sideband gain. The last column is the sideband bench (code 7, 10 MHz sine).

| corner | code | conduction | cg3 transistors (dB) | cg3 model (dB) | model less transistors (dB) | sideband gain, transistors (dB) |
|---|---|---|---|---|---|---|
| tt | 0 | 0.0045 | -24.54 | -24.88 | -0.34 |  |
| tt | 1 | 0.0065 | -22.53 | -22.90 | -0.37 |  |
| tt | 2 | 0.0105 | -19.93 | -20.30 | -0.37 |  |
| tt | 3 | 0.0142 | -18.19 | -18.58 | -0.39 |  |
| tt | 4 | 0.0236 | -15.23 | -15.71 | -0.48 |  |
| tt | 5 | 0.0345 | -13.01 | -13.54 | -0.53 |  |
| tt | 6 | 0.0525 | -11.35 | -12.03 | -0.68 |  |
| tt | 7 | 0.0829 | -9.94 | -10.57 | -0.62 | -9.89 |
| ss_hot | 0 | 0.0051 | -24.81 | -24.83 | -0.03 |  |
| ss_hot | 1 | 0.0073 | -22.72 | -22.80 | -0.08 |  |
| ss_hot | 2 | 0.0116 | -20.16 | -20.31 | -0.15 |  |
| ss_hot | 3 | 0.0154 | -18.53 | -18.73 | -0.20 |  |
| ss_hot | 4 | 0.0246 | -15.82 | -16.14 | -0.32 |  |
| ss_hot | 5 | 0.0356 | -13.74 | -14.09 | -0.36 |  |
| ss_hot | 6 | 0.0530 | -11.95 | -12.57 | -0.62 |  |
| ss_hot | 7 | 0.0804 | -11.16 | -11.67 | -0.51 | -11.08 |
| ss_cold | 0 | 0.0054 | -22.86 | -23.16 | -0.29 |  |
| ss_cold | 1 | 0.0075 | -21.34 | -21.70 | -0.36 |  |
| ss_cold | 2 | 0.0113 | -19.29 | -19.75 | -0.46 |  |
| ss_cold | 3 | 0.0149 | -17.90 | -18.43 | -0.53 |  |
| ss_cold | 4 | 0.0236 | -15.55 | -16.14 | -0.59 |  |
| ss_cold | 5 | 0.0338 | -13.69 | -14.22 | -0.53 |  |
| ss_cold | 6 | 0.0505 | -11.38 | -11.97 | -0.59 |  |
| ss_cold | 7 | 0.0793 | -9.90 | -10.58 | -0.68 | -9.83 |
| ff_cold | 0 | 0.0048 | -23.82 | -24.36 | -0.55 |  |
| ff_cold | 1 | 0.0068 | -21.96 | -22.48 | -0.52 |  |
| ff_cold | 2 | 0.0107 | -19.47 | -20.02 | -0.55 |  |
| ff_cold | 3 | 0.0145 | -17.75 | -18.37 | -0.62 |  |
| ff_cold | 4 | 0.0239 | -14.72 | -15.44 | -0.72 |  |
| ff_cold | 5 | 0.0351 | -12.75 | -13.44 | -0.69 |  |
| ff_cold | 6 | 0.0538 | -11.45 | -12.15 | -0.71 |  |
| ff_cold | 7 | 0.0856 | -9.65 | -10.35 | -0.70 | -9.61 |
