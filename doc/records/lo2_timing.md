# 2fLO against A/B timing error

Model at tt, code 7, from the parameter file of the CI run of commit 42e7e7e, folder /tmp/ci4/main/build/signoff/upmix/spec: gate B moved late (offset) or the pulses widened and narrowed by half the difference each, at mid-swing. The last column is the switching function alone, before the tank. Written by `make records`.

| error | size (ps) | 2fLO at the output (dB re 3fLO) | 2fLO of s(t) alone (dB) |
|---|---|---|---|
| offset | 0 | -62.6 | -309.5 |
| offset | 2 | -56.3 | -39.4 |
| offset | 4 | -48.5 | -33.4 |
| offset | 6 | -44.4 | -29.9 |
| offset | 8 | -41.7 | -27.4 |
| offset | 10 | -39.6 | -25.4 |
| offset | 12 | -37.9 | -23.9 |
| offset | 14 | -36.5 | -22.5 |
| width difference | 0 | -62.6 | -309.5 |
| width difference | 2 | -63.1 | -39.4 |
| width difference | 4 | -63.5 | -33.4 |
| width difference | 6 | -64.0 | -29.9 |
| width difference | 8 | -64.4 | -27.4 |
| width difference | 10 | -64.8 | -25.4 |
| width difference | 12 | -65.1 | -23.8 |
| width difference | 14 | -65.3 | -22.5 |
