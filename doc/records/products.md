# Products at the PA input

Model output harmonics for a DC baseband, relative to the 3fLO tone, from the parameter files of the CI run of commit 42e7e7e, folder /tmp/ci4/main/build/signoff/upmix/spec. A baseband tone puts each product at k fLO +/- fBB with the same ratio. The transistor column is flo_plus_dbc of the sideband bench (code 7). Written by `make records`.

| corner | code | fLO +/- fBB (dBc) | fLO + fBB, transistors (dBc) | 5fLO +/- fBB (dBc) | 2fLO from the recorded gates (dBc) |
|---|---|---|---|---|---|
| tt | 0 | -24.2 |  | -17.0 | -58.2 |
| tt | 1 | -24.2 |  | -17.0 | -58.5 |
| tt | 2 | -24.2 |  | -17.1 | -59.2 |
| tt | 3 | -24.2 |  | -17.2 | -59.6 |
| tt | 4 | -24.3 |  | -17.5 | -60.2 |
| tt | 5 | -24.6 |  | -17.7 | -60.9 |
| tt | 6 | -25.1 |  | -18.0 | -62.5 |
| tt | 7 | -24.7 | -24.5 | -19.3 | -62.6 |
| ss_hot | 0 | -24.8 |  | -18.1 | -54.4 |
| ss_hot | 1 | -24.8 |  | -18.2 | -54.4 |
| ss_hot | 2 | -24.8 |  | -18.3 | -54.4 |
| ss_hot | 3 | -24.9 |  | -18.5 | -54.4 |
| ss_hot | 4 | -25.0 |  | -18.8 | -54.5 |
| ss_hot | 5 | -25.3 |  | -19.0 | -54.6 |
| ss_hot | 6 | -25.7 |  | -19.5 | -54.1 |
| ss_hot | 7 | -25.2 | -24.9 | -20.7 | -52.4 |
| ss_cold | 0 | -23.7 |  | -17.1 | -51.3 |
| ss_cold | 1 | -23.7 |  | -17.2 | -51.5 |
| ss_cold | 2 | -23.7 |  | -17.3 | -51.7 |
| ss_cold | 3 | -23.8 |  | -17.4 | -51.8 |
| ss_cold | 4 | -23.9 |  | -17.6 | -52.0 |
| ss_cold | 5 | -24.2 |  | -17.9 | -52.2 |
| ss_cold | 6 | -24.7 |  | -18.3 | -52.3 |
| ss_cold | 7 | -24.9 | -24.6 | -19.4 | -51.3 |
| ff_cold | 0 | -23.2 |  | -15.8 | -48.2 |
| ff_cold | 1 | -23.2 |  | -15.9 | -48.6 |
| ff_cold | 2 | -23.1 |  | -15.9 | -49.1 |
| ff_cold | 3 | -23.1 |  | -16.0 | -49.4 |
| ff_cold | 4 | -23.2 |  | -16.2 | -49.6 |
| ff_cold | 5 | -23.5 |  | -16.3 | -50.0 |
| ff_cold | 6 | -23.7 |  | -16.6 | -50.0 |
| ff_cold | 7 | -23.3 | -23.1 | -18.1 | -48.9 |
