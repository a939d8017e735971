# cg3 and the sideband gain against code

Transistor figures and model figures from the codes bench of the CI run of 23 December 2026 (commit f388c4f), folder build/signoff/upmix/spec (schematic leaves, extracted mixer_core), written by `make records`. cg3 is the 3fLO tone over twice the DC input, which equals the 2.41 GHz sideband gain of a baseband sine of the same peak, so the model's cg3 is also its sideband gain. The last column is the sideband bench (code 7, 10 MHz sine).

| corner | code | conduction | cg3 transistors (dB) | cg3 model (dB) | model less transistors (dB) | sideband gain, transistors (dB) |
|---|---|---|---|---|---|---|
| tt | 0 | 0.0189 | -16.88 | -17.08 | -0.20 |  |
| tt | 1 | 0.0293 | -14.32 | -14.55 | -0.24 |  |
| tt | 2 | 0.0389 | -12.71 | -12.99 | -0.28 |  |
| tt | 3 | 0.0479 | -11.91 | -12.35 | -0.44 |  |
| tt | 4 | 0.0568 | -11.45 | -11.90 | -0.46 |  |
| tt | 5 | 0.0657 | -10.98 | -11.42 | -0.44 |  |
| tt | 6 | 0.0747 | -10.53 | -10.97 | -0.44 |  |
| tt | 7 | 0.0835 | -10.15 | -10.59 | -0.44 | -10.10 |
| ss_hot | 0 | 0.0455 | -12.63 | -13.01 | -0.38 |  |
| ss_hot | 1 | 0.0613 | -11.99 | -12.42 | -0.43 |  |
| ss_hot | 2 | 0.0740 | -11.57 | -11.96 | -0.39 |  |
| ss_hot | 3 | 0.0859 | -11.19 | -11.58 | -0.39 |  |
| ss_hot | 4 | 0.0977 | -10.89 | -11.30 | -0.41 |  |
| ss_hot | 5 | 0.1089 | -10.68 | -11.11 | -0.43 |  |
| ss_hot | 6 | 0.1197 | -10.55 | -11.01 | -0.46 |  |
| ss_hot | 7 | 0.1301 | -10.48 | -10.98 | -0.50 | -10.41 |
| ss_cold | 0 | 0.0454 | -12.30 | -12.63 | -0.33 |  |
| ss_cold | 1 | 0.0600 | -10.78 | -11.31 | -0.53 |  |
| ss_cold | 2 | 0.0717 | -10.35 | -10.93 | -0.58 |  |
| ss_cold | 3 | 0.0831 | -10.04 | -10.59 | -0.54 |  |
| ss_cold | 4 | 0.0952 | -9.73 | -10.27 | -0.54 |  |
| ss_cold | 5 | 0.1075 | -9.48 | -10.04 | -0.56 |  |
| ss_cold | 6 | 0.1200 | -9.34 | -9.92 | -0.59 |  |
| ss_cold | 7 | 0.1323 | -9.31 | -9.93 | -0.62 | -9.20 |
| ff_cold | 0 | 0.0064 | -22.63 | -23.00 | -0.37 |  |
| ff_cold | 1 | 0.0130 | -18.83 | -19.11 | -0.28 |  |
| ff_cold | 2 | 0.0207 | -16.09 | -16.42 | -0.33 |  |
| ff_cold | 3 | 0.0284 | -14.21 | -14.52 | -0.31 |  |
| ff_cold | 4 | 0.0356 | -13.13 | -13.52 | -0.39 |  |
| ff_cold | 5 | 0.0427 | -12.60 | -13.06 | -0.46 |  |
| ff_cold | 6 | 0.0500 | -12.06 | -12.51 | -0.45 |  |
| ff_cold | 7 | 0.0575 | -11.52 | -11.96 | -0.44 | -11.51 |
