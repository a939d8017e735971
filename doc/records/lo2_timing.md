# 2fLO against A/B timing error

Model at tt, code 7, from the parameter file of the CI run of commit 97a2ccf, folder /tmp/ci1/upmix/build/signoff/upmix/spec: gate B moved late (offset) or the pulses widened and narrowed by half the difference each, at mid-swing. The last column is the switching function alone, before the tank. Written by `make records`.

| error | size (ps) | 2fLO at the output (dB re 3fLO) | 2fLO of s(t) alone (dB) |
|---|---|---|---|
| offset | 0 | -62.6 | -309.5 |
| offset | 2 | -56.4 | -39.5 |
| offset | 4 | -48.6 | -33.4 |
| offset | 6 | -44.5 | -29.9 |
| offset | 8 | -41.8 | -27.4 |
| offset | 10 | -39.7 | -25.5 |
| offset | 12 | -38.0 | -23.9 |
| offset | 14 | -36.6 | -22.5 |
| width difference | 0 | -62.6 | -309.5 |
| width difference | 2 | -63.1 | -39.4 |
| width difference | 4 | -63.5 | -33.4 |
| width difference | 6 | -64.0 | -29.8 |
| width difference | 8 | -64.4 | -27.3 |
| width difference | 10 | -64.7 | -25.4 |
| width difference | 12 | -64.9 | -23.8 |
| width difference | 14 | -65.1 | -22.5 |
