# 2fLO against A/B timing error

Model at tt, code 7, from the parameter file of the CI run of 23 December 2026 (commit f388c4f), folder build/signoff/upmix/spec: gate B moved late (offset) or the pulses widened and narrowed by half the difference each, at mid-swing. The last column is the switching function alone, before the tank. Written by `make records`.

| error | size (ps) | 2fLO at the output (dB re 3fLO) | 2fLO of s(t) alone (dB) |
|---|---|---|---|
| offset | 0 | -60.7 | -306.8 |
| offset | 2 | -57.5 | -39.4 |
| offset | 4 | -48.9 | -33.4 |
| offset | 6 | -44.7 | -29.9 |
| offset | 8 | -41.9 | -27.4 |
| offset | 10 | -39.8 | -25.4 |
| offset | 12 | -38.0 | -23.8 |
| offset | 14 | -36.6 | -22.5 |
| width difference | 0 | -60.7 | -306.8 |
| width difference | 2 | -61.1 | -39.5 |
| width difference | 4 | -61.5 | -33.4 |
| width difference | 6 | -61.8 | -29.9 |
| width difference | 8 | -62.1 | -27.4 |
| width difference | 10 | -62.4 | -25.5 |
| width difference | 12 | -62.6 | -23.9 |
| width difference | 14 | -62.7 | -22.5 |
