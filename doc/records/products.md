# Products at the PA input

Model output harmonics for a DC baseband, relative to the 3fLO tone, from the parameter files of the CI run of commit 97a2ccf, folder /tmp/ci1/upmix/build/signoff/upmix/spec. A baseband tone puts each product at k fLO +/- fBB with the same ratio. The transistor column is flo_plus_dbc of the sideband bench (code 7). Written by `make records`.

| corner | code | fLO +/- fBB (dBc) | fLO + fBB, transistors (dBc) | 5fLO +/- fBB (dBc) | 2fLO from the recorded gates (dBc) |
|---|---|---|---|---|---|
| tt | 0 | -24.1 |  | -17.0 | -58.2 |
| tt | 1 | -24.1 |  | -17.1 | -58.5 |
| tt | 2 | -24.1 |  | -17.2 | -59.2 |
| tt | 3 | -24.2 |  | -17.3 | -59.5 |
| tt | 4 | -24.3 |  | -17.5 | -60.3 |
| tt | 5 | -24.6 |  | -17.7 | -61.2 |
| tt | 6 | -25.1 |  | -18.1 | -62.4 |
| tt | 7 | -24.7 | -24.5 | -19.3 | -62.6 |
| ss_hot | 0 | -24.8 |  | -18.2 | -54.3 |
| ss_hot | 1 | -24.8 |  | -18.3 | -54.3 |
| ss_hot | 2 | -24.8 |  | -18.4 | -54.3 |
| ss_hot | 3 | -24.8 |  | -18.5 | -54.4 |
| ss_hot | 4 | -24.9 |  | -18.8 | -54.4 |
| ss_hot | 5 | -25.2 |  | -19.1 | -54.5 |
| ss_hot | 6 | -25.7 |  | -19.6 | -54.1 |
| ss_hot | 7 | -25.2 | -24.9 | -20.8 | -52.6 |
| ss_cold | 0 | -23.6 |  | -17.1 | -51.3 |
| ss_cold | 1 | -23.7 |  | -17.2 | -51.5 |
| ss_cold | 2 | -23.7 |  | -17.4 | -51.6 |
| ss_cold | 3 | -23.7 |  | -17.5 | -51.7 |
| ss_cold | 4 | -23.8 |  | -17.7 | -51.9 |
| ss_cold | 5 | -24.1 |  | -18.0 | -52.2 |
| ss_cold | 6 | -24.7 |  | -18.4 | -52.3 |
| ss_cold | 7 | -25.0 | -24.6 | -19.5 | -51.4 |
| ff_cold | 0 | -23.1 |  | -15.9 | -48.5 |
| ff_cold | 1 | -23.1 |  | -15.9 | -48.7 |
| ff_cold | 2 | -23.1 |  | -16.0 | -49.2 |
| ff_cold | 3 | -23.1 |  | -16.1 | -49.3 |
| ff_cold | 4 | -23.2 |  | -16.3 | -49.6 |
| ff_cold | 5 | -23.5 |  | -16.4 | -49.9 |
| ff_cold | 6 | -23.7 |  | -16.7 | -50.0 |
| ff_cold | 7 | -23.3 | -23.1 | -18.1 | -48.9 |
