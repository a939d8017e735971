# cg3 against conduction, mixer_core alone

These curves come from the extracted mixer_core (capacitance only) alone, in benches/core_sweep.sp. Kit inverters of the driver's last-stage size (16u/8u) drive t, tdn, c and cdn from 800 MHz squares with 20 ps edges, the baseband sits at vcm +/- 100 mV DC behind 50 ohm per pin, and the PA input of benches/pa_input.sp is the load. The overlap of t and tdn at the sources (and of c and cdn half a period later) is stepped from 0 to 230 ps in one ngspice run per corner, in 1 ps steps from 10 to 95 ps (0.5 ps from 57 to 70 ps) and coarser outside. Each step runs for 16.25 ns and is measured over its last 8 LO periods. The conduction is taken from ga_n and the replica switch table of the same deck (source at vcm, 10 mV across), as in the codes bench, and cg3 is the 3fLO tone of the differential output over twice the differential DC input at the bb pins. There is no mismatch in these runs.

Made by `signoff sim signoff/upmix.toml core_sweep --corner CORNER --out build/sweep/CORNER` at tt, ss_hot, ss_cold and ff_cold (what `make -j3 core_sweep` runs), on the deck of commit 9efe416. The runs took 1618 s (tt), 1473 s (ss_hot), 1510 s (ss_cold) and 1800 s (ff_cold) of wall time, one ngspice thread each and three at a time on a machine shared with other jobs. The sf and fs corners, mismatch and the schematic core were not run. At the conductions of the codes in the CI run (record "cg3 and the sideband gain against code"), the whole circuit reads 0.5 to 1.2 dB above this curve at code 0 and within 0.2 dB of it at code 7, so targets read from it are slightly pessimistic at small conduction.

cg3 in dB at each conduction, interpolated between the steps against the logarithm of the conduction (blank where the sweep does not reach it):

| conduction | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| 0.002 | -30.35 | -31.02 | -29.19 | -29.90 |
| 0.003 | -28.20 | -28.82 | -27.39 | -27.83 |
| 0.004 | -26.68 | -27.24 | -26.07 | -26.37 |
| 0.00425 | -26.35 | -26.91 | -25.80 | -26.05 |
| 0.005 | -25.48 | -26.01 | -25.03 | -25.20 |
| 0.006 | -24.49 | -25.00 | -24.15 | -24.23 |
| 0.007 | -23.65 | -24.14 | -23.40 | -23.39 |
| 0.008 | -22.91 | -23.38 | -22.74 | -22.65 |
| 0.01 | -21.66 | -22.12 | -21.61 | -21.36 |
| 0.0125 | -20.37 | -20.84 | -20.48 | -20.03 |
| 0.015 | -19.29 | -19.79 | -19.53 | -18.90 |
| 0.02 | -17.51 | -18.11 | -18.00 | -17.04 |
| 0.03 | -14.88 | -15.69 | -15.75 | -14.37 |
| 0.04 | -13.06 | -13.95 | -14.02 | -13.02 |
| 0.05 | -12.08 | -12.70 | -12.52 | -12.20 |
| 0.06 | -11.45 | -12.18 | -11.29 | -11.45 |
| 0.07 | -10.85 | -11.77 | -10.63 | -10.82 |
| 0.08 | -10.34 | -11.35 | -10.24 | -10.27 |
| 0.09 | -9.93 | -10.99 | -9.87 | -9.81 |
| 0.1 | -9.61 | -10.71 | -9.56 | -9.43 |
| 0.11 | -9.38 | -10.51 | -9.31 | -9.14 |
| 0.12 | -9.22 | -10.39 | -9.16 | -8.92 |
| 0.13 | -9.15 | -10.34 | -9.11 | -8.76 |
| 0.14 | -9.14 | -10.35 | -9.17 | -8.67 |

A step is dead when neither gate falls below vbb - |Vtp|, with vbb = vcm + 100 mV and |Vtp| read where the saturated replica draws 100 nA per square. The residue is the cg3 of a code whose gates just reach that level, interpolated between the last dead step and the next, so it is the most that switches which never turn on can give. The cg3 at overlap 0 is the numerical floor of the run. measure.py calls a code dead below -40 dB, and the conduction at the floor is read from the same curve.

| corner | \|Vtp\| (mV) | longest dead overlap (ps) | residue (dB) | cg3 at overlap 0 (dB) | conduction at the floor | conduction at -24 dB | cg3 at 0.005 (dB) | cg3 at 0.10 (dB) |
|---|---|---|---|---|---|---|---|---|
| tt | 415 | 28 | -59.2 | -168 | 0.00030 | 0.00656 | -25.48 | -9.61 |
| ss_hot | 435 | 47 | -53.8 | -153 | 0.00040 | 0.00717 | -26.01 | -10.71 |
| ss_cold | 526 | 55 | -56.0 | -170 | 0.00016 | 0.00619 | -25.03 | -9.56 |
| ff_cold | 405 | 17 | -64.9 | -171 | 0.00024 | 0.00626 | -25.20 | -9.43 |

The floor sits 13.8 dB above the highest residue (ss_hot) and at least 13.1 dB below the cg3 at 0.00425 of a period, the lowest edge of the code-0 band.

Steps of tt between 0.002 and 0.01 of a period:

| overlap at the sources (ps) | conduction | cg3 (dB) |
|---|---|---|
| 38 | 0.00225 | -29.73 |
| 39 | 0.00294 | -28.32 |
| 40 | 0.00374 | -27.04 |
| 41 | 0.00462 | -25.91 |
| 42 | 0.00555 | -24.91 |
| 43 | 0.00658 | -23.99 |
| 44 | 0.00765 | -23.16 |
| 45 | 0.00874 | -22.41 |
| 46 | 0.00990 | -21.72 |

Steps of ss_hot between 0.002 and 0.01 of a period:

| overlap at the sources (ps) | conduction | cg3 (dB) |
|---|---|---|
| 59 | 0.00201 | -31.00 |
| 59.5 | 0.00224 | -30.42 |
| 60 | 0.00249 | -29.84 |
| 60.5 | 0.00276 | -29.28 |
| 61 | 0.00303 | -28.76 |
| 61.5 | 0.00334 | -28.24 |
| 62 | 0.00366 | -27.73 |
| 62.5 | 0.00399 | -27.25 |
| 63 | 0.00434 | -26.79 |
| 63.5 | 0.00471 | -26.34 |
| 64 | 0.00509 | -25.92 |
| 64.5 | 0.00550 | -25.48 |
| 65 | 0.00590 | -25.09 |
| 65.5 | 0.00635 | -24.68 |
| 66 | 0.00679 | -24.31 |
| 66.5 | 0.00726 | -23.94 |
| 67 | 0.00772 | -23.58 |
| 67.5 | 0.00821 | -23.24 |
| 68 | 0.00870 | -22.91 |
| 68.5 | 0.00921 | -22.58 |
| 69 | 0.00974 | -22.27 |

Steps of ss_cold between 0.002 and 0.01 of a period:

| overlap at the sources (ps) | conduction | cg3 (dB) |
|---|---|---|
| 67 | 0.00201 | -29.17 |
| 67.5 | 0.00231 | -28.56 |
| 68 | 0.00264 | -27.97 |
| 68.5 | 0.00299 | -27.41 |
| 69 | 0.00337 | -26.86 |
| 69.5 | 0.00378 | -26.33 |
| 70 | 0.00422 | -25.83 |
| 71 | 0.00515 | -24.89 |
| 72 | 0.00618 | -24.01 |
| 73 | 0.00728 | -23.20 |
| 74 | 0.00847 | -22.45 |
| 75 | 0.00974 | -21.75 |

Steps of ff_cold between 0.002 and 0.01 of a period:

| overlap at the sources (ps) | conduction | cg3 (dB) |
|---|---|---|
| 25 | 0.00211 | -29.63 |
| 26 | 0.00291 | -27.98 |
| 27 | 0.00381 | -26.62 |
| 28 | 0.00478 | -25.43 |
| 29 | 0.00580 | -24.42 |
| 30 | 0.00689 | -23.48 |
| 31 | 0.00798 | -22.66 |
| 32 | 0.00908 | -21.93 |
