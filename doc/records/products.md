# Products at the PA input

Model output harmonics for a DC baseband, relative to the 3fLO tone, from the parameter files of the CI run of 23 December 2026 (commit f388c4f), folder build/signoff/upmix/spec. A baseband tone puts each product at k fLO +/- fBB with the same ratio. The transistor column is flo_plus_dbc of the sideband bench (code 7). Written by `make records`.

| corner | code | fLO +/- fBB (dBc) | fLO + fBB, transistors (dBc) | 5fLO +/- fBB (dBc) | 2fLO from the recorded gates (dBc) |
|---|---|---|---|---|---|
| tt | 0 | -24.3 |  | -17.3 | -60.3 |
| tt | 1 | -24.5 |  | -17.6 | -60.5 |
| tt | 2 | -24.8 |  | -17.7 | -60.8 |
| tt | 3 | -25.1 |  | -17.8 | -61.0 |
| tt | 4 | -25.1 |  | -18.0 | -61.2 |
| tt | 5 | -25.0 |  | -18.3 | -61.2 |
| tt | 6 | -24.9 |  | -18.7 | -61.0 |
| tt | 7 | -24.7 | -24.4 | -19.3 | -60.7 |
| ss_hot | 0 | -25.6 |  | -19.2 | -55.6 |
| ss_hot | 1 | -25.6 |  | -19.7 | -54.5 |
| ss_hot | 2 | -25.4 |  | -20.3 | -53.8 |
| ss_hot | 3 | -25.0 |  | -21.0 | -53.3 |
| ss_hot | 4 | -24.6 |  | -22.1 | -52.8 |
| ss_hot | 5 | -24.2 |  | -23.3 | -52.4 |
| ss_hot | 6 | -23.7 |  | -25.0 | -52.0 |
| ss_hot | 7 | -23.1 | -23.0 | -27.3 | -51.6 |
| ss_cold | 0 | -24.6 |  | -18.1 | -53.1 |
| ss_cold | 1 | -25.0 |  | -18.7 | -53.1 |
| ss_cold | 2 | -25.0 |  | -19.0 | -52.5 |
| ss_cold | 3 | -24.9 |  | -19.5 | -51.9 |
| ss_cold | 4 | -24.6 |  | -20.3 | -51.2 |
| ss_cold | 5 | -24.2 |  | -21.4 | -50.6 |
| ss_cold | 6 | -23.6 |  | -22.9 | -50.0 |
| ss_cold | 7 | -23.0 | -22.9 | -25.0 | -49.5 |
| ff_cold | 0 | -23.2 |  | -15.8 | -49.2 |
| ff_cold | 1 | -23.2 |  | -16.0 | -49.2 |
| ff_cold | 2 | -23.2 |  | -16.1 | -49.5 |
| ff_cold | 3 | -23.3 |  | -16.2 | -49.5 |
| ff_cold | 4 | -23.5 |  | -16.3 | -49.8 |
| ff_cold | 5 | -23.6 |  | -16.4 | -49.9 |
| ff_cold | 6 | -23.7 |  | -16.5 | -49.7 |
| ff_cold | 7 | -23.6 | -23.3 | -16.7 | -49.5 |
