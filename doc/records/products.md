# Products at the PA input

Model output harmonics for a DC baseband, relative to the 3fLO tone, from the parameter files of the CI run of commit d499060 (a clean clone with an empty HOME, 24 December 2026), folder /tmp/ci2/main/build/signoff/upmix/spec. A baseband tone puts each product at k fLO +/- fBB with the same ratio. The transistor column is flo_plus_dbc of the sideband bench (code 7). Written by `make records`.

| corner | code | fLO +/- fBB (dBc) | fLO + fBB, transistors (dBc) | 5fLO +/- fBB (dBc) | 2fLO from the recorded gates (dBc) |
|---|---|---|---|---|---|
| tt | 0 | -24.2 |  | -17.0 | -58.1 |
| tt | 1 | -24.2 |  | -17.0 | -58.7 |
| tt | 2 | -24.2 |  | -17.2 | -59.2 |
| tt | 3 | -24.2 |  | -17.2 | -59.7 |
| tt | 4 | -24.3 |  | -17.5 | -60.3 |
| tt | 5 | -24.7 |  | -17.7 | -61.2 |
| tt | 6 | -25.1 |  | -18.0 | -62.6 |
| tt | 7 | -24.7 | -24.4 | -19.4 | -62.6 |
| ss_hot | 0 | -24.8 |  | -18.1 | -54.4 |
| ss_hot | 1 | -24.8 |  | -18.2 | -54.4 |
| ss_hot | 2 | -24.8 |  | -18.4 | -54.4 |
| ss_hot | 3 | -24.9 |  | -18.5 | -54.4 |
| ss_hot | 4 | -25.0 |  | -18.8 | -54.5 |
| ss_hot | 5 | -25.3 |  | -19.1 | -54.5 |
| ss_hot | 6 | -25.7 |  | -19.5 | -53.9 |
| ss_hot | 7 | -25.1 | -24.9 | -20.8 | -52.3 |
| ss_cold | 0 | -23.7 |  | -17.1 | -51.4 |
| ss_cold | 1 | -23.7 |  | -17.2 | -51.6 |
| ss_cold | 2 | -23.7 |  | -17.3 | -51.7 |
| ss_cold | 3 | -23.8 |  | -17.4 | -51.8 |
| ss_cold | 4 | -23.9 |  | -17.7 | -52.0 |
| ss_cold | 5 | -24.2 |  | -17.9 | -52.2 |
| ss_cold | 6 | -24.8 |  | -18.4 | -52.3 |
| ss_cold | 7 | -24.9 | -24.6 | -19.6 | -51.1 |
| ff_cold | 0 | -23.2 |  | -15.8 | -48.7 |
| ff_cold | 1 | -23.1 |  | -15.9 | -48.6 |
| ff_cold | 2 | -23.1 |  | -16.0 | -49.2 |
| ff_cold | 3 | -23.1 |  | -16.0 | -49.5 |
| ff_cold | 4 | -23.2 |  | -16.2 | -49.7 |
| ff_cold | 5 | -23.5 |  | -16.3 | -50.0 |
| ff_cold | 6 | -23.7 |  | -16.6 | -50.0 |
| ff_cold | 7 | -23.2 | -23.0 | -18.1 | -48.9 |
