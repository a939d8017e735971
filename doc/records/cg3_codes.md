# cg3 and the sideband gain against code

Transistor figures and model figures from the codes bench of the CI run of commit d499060 (a clean clone with an empty HOME, 24 December 2026), folder /tmp/ci2/main/build/signoff/upmix/spec (schematic leaves, extracted mixer_core), written by `make records`. cg3 is the 3fLO tone over twice the DC input, which equals the 2.41 GHz sideband gain of a baseband sine of the same peak, so the model's cg3 is also its sideband gain. The last column is the sideband bench (code 7, 10 MHz sine).

| corner | code | conduction | cg3 transistors (dB) | cg3 model (dB) | model less transistors (dB) | sideband gain, transistors (dB) |
|---|---|---|---|---|---|---|
| tt | 0 | 0.0047 | -24.35 | -24.69 | -0.35 |  |
| tt | 1 | 0.0068 | -22.34 | -22.71 | -0.37 |  |
| tt | 2 | 0.0109 | -19.73 | -20.09 | -0.37 |  |
| tt | 3 | 0.0149 | -17.94 | -18.33 | -0.39 |  |
| tt | 4 | 0.0245 | -15.00 | -15.49 | -0.48 |  |
| tt | 5 | 0.0359 | -12.78 | -13.31 | -0.53 |  |
| tt | 6 | 0.0543 | -11.27 | -11.94 | -0.67 |  |
| tt | 7 | 0.0847 | -9.88 | -10.50 | -0.62 | -9.83 |
| ss_hot | 0 | 0.0052 | -24.72 | -24.73 | -0.01 |  |
| ss_hot | 1 | 0.0078 | -22.40 | -22.46 | -0.07 |  |
| ss_hot | 2 | 0.0122 | -19.86 | -20.01 | -0.15 |  |
| ss_hot | 3 | 0.0162 | -18.23 | -18.43 | -0.20 |  |
| ss_hot | 4 | 0.0259 | -15.53 | -15.85 | -0.32 |  |
| ss_hot | 5 | 0.0371 | -13.50 | -13.86 | -0.36 |  |
| ss_hot | 6 | 0.0550 | -11.91 | -12.51 | -0.60 |  |
| ss_hot | 7 | 0.0824 | -11.11 | -11.61 | -0.51 | -11.03 |
| ss_cold | 0 | 0.0058 | -22.57 | -22.86 | -0.29 |  |
| ss_cold | 1 | 0.0080 | -21.00 | -21.36 | -0.36 |  |
| ss_cold | 2 | 0.0120 | -19.00 | -19.46 | -0.46 |  |
| ss_cold | 3 | 0.0157 | -17.63 | -18.16 | -0.53 |  |
| ss_cold | 4 | 0.0247 | -15.32 | -15.90 | -0.58 |  |
| ss_cold | 5 | 0.0354 | -13.44 | -13.95 | -0.52 |  |
| ss_cold | 6 | 0.0530 | -11.11 | -11.73 | -0.62 |  |
| ss_cold | 7 | 0.0828 | -9.81 | -10.48 | -0.67 | -9.75 |
| ff_cold | 0 | 0.0049 | -23.68 | -24.22 | -0.55 |  |
| ff_cold | 1 | 0.0070 | -21.79 | -22.31 | -0.52 |  |
| ff_cold | 2 | 0.0112 | -19.25 | -19.81 | -0.56 |  |
| ff_cold | 3 | 0.0151 | -17.49 | -18.13 | -0.64 |  |
| ff_cold | 4 | 0.0248 | -14.50 | -15.22 | -0.72 |  |
| ff_cold | 5 | 0.0363 | -12.66 | -13.36 | -0.70 |  |
| ff_cold | 6 | 0.0551 | -11.36 | -12.06 | -0.70 |  |
| ff_cold | 7 | 0.0861 | -9.63 | -10.33 | -0.70 | -9.60 |
