# 2fLO against A/B timing error

Model at tt, code 7, from the parameter file of the CI run of commit d499060 (a clean clone with an empty HOME, 24 December 2026), folder /tmp/ci2/main/build/signoff/upmix/spec: gate B moved late (offset) or the pulses widened and narrowed by half the difference each, at mid-swing. The last column is the switching function alone, before the tank. Written by `make records`.

| error | size (ps) | 2fLO at the output (dB re 3fLO) | 2fLO of s(t) alone (dB) |
|---|---|---|---|
| offset | 0 | -62.6 | -310.7 |
| offset | 2 | -56.2 | -39.4 |
| offset | 4 | -48.4 | -33.4 |
| offset | 6 | -44.3 | -29.9 |
| offset | 8 | -41.6 | -27.4 |
| offset | 10 | -39.5 | -25.4 |
| offset | 12 | -37.8 | -23.8 |
| offset | 14 | -36.4 | -22.5 |
| width difference | 0 | -62.6 | -310.7 |
| width difference | 2 | -63.0 | -39.6 |
| width difference | 4 | -63.4 | -33.5 |
| width difference | 6 | -63.8 | -30.0 |
| width difference | 8 | -64.2 | -27.5 |
| width difference | 10 | -64.5 | -25.6 |
| width difference | 12 | -64.7 | -24.0 |
| width difference | 14 | -64.7 | -22.6 |
