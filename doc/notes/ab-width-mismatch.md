# 2fLO misses under mismatch

The balance bench of the CI run (`signoff run signoff/upmix.toml`, schematic, 20 fixed-seed
samples at tt) gives 2fLO at -31.1 dB below 3fLO in the worst sample, and 6 of the 20 samples
miss the -35 dB row. The LO duty is well held (49.76 to 50.09 %), so the input stage is not the
cause.

Cause: the difference between the widths of pulse A and pulse B at the switch gates spreads over
about +/-20 ps (sigma 10.5 ps), and the A/B offset reaches 13.7 ps with a mean near 6 ps. The
budgets are 5 ps and 8 ps. The two widths pass different devices of the starved delay, the
splitters, the NAND2 gates and the two driver chains, many of them near minimum size (driver
inputs of 1.5/0.75 um, code-bank legs of 0.6/0.26 um), so their mismatch lands directly on the
A/B timing.

Fix: not made yet. The row stands in signoff/pending. The next step is to size the devices that
set the A and B edges for matching (longer and wider starving and mirror devices, larger first
driver stages), and to read the per-sample offset and width difference of the balance bench
against their budgets.
