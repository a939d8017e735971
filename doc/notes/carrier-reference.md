# The carrier was read against the source, not the pins

The carrier row refers the 3fLO tone with the baseband at its common mode to the best-code
sideband. The balance bench divided it by cg3 times 200 mV, the source's differential peak.
cg3 is referred to the pins, and the pins never see 200 mV from the documented source: the
600 Ω of rppd from the pins to vcm_s and the switches load the two 50 Ω sources, so the pins
carry about 165.6 mV. Every carrier figure therefore read 1.6 dB low, and the -31.4 dBc worst
sample of the CI run of commit 42e7e7e was really about -29.7 dBc, a miss.

## Cause

The review of the first plan (R6) fixed the reference at cg3 of the same sample times 200 mV, to
avoid the factor of 2 between the DC tone and the sideband. That holds only if the pins see the
source's voltage. The test case that guarded R6 fed its ideal mixer straight from the source, so
it could not see the loading.

## Fix of the bench

`tones.carrier_dbc` now takes the pins' differential peak, and the balance bench passes the
differential DC that the same 200 mV source puts on the pins in its DC step (165.1 to 166.1 mV
over the samples). That equals the sine's peak on the pins within 0.1 mV, so the reference is
the sideband that the documented input gives. The bench prints it as `pin_peak_mv`. A tones case
loads the source to 165.5 mV and places a carrier 29.8 dB below the sideband; it reads -31.4 dBc
on the old reference and fails.

With that reference the landed circuit missed the row at tt: -29.74 dBc on sample 15, and five
of the 20 samples between -31.5 and -29.7 dBc (`signoff sim signoff/upmix.toml balance --corner
tt --samples 20`, extracted core of commit 4dd3524).

## Fix of the circuit

The carrier comes from the mismatch of the four core switches (note "The carrier comes from the
core switches"). To see which term sets it, we moved all eight fingers of MSAP at once in a
scratch copy of the same deck without mismatch, at tt:

| change on MSAP | carrier | per unit |
|---|---|---|
| none | 0.009 mV (-75.3 dBc) | |
| length +4 nm | 1.83 mV | 0.46 mV per nm |
| threshold +6.1 mV (a source on the gates) | 1.00 mV | 0.16 mV per mV |
| width +1 % | 0.22 mV | 0.22 mV per % |

With the kit's per-device draws (2 nm of length and 4 nm of width whatever the size, and the
threshold and mobility terms over the gate area), a switch of eight 4 µm fingers spreads 0.32 mV
from its length, 0.18 mV from its threshold and about 0.04 mV from the rest, so the length is
about three quarters of the variance. Sixteen fingers of 2 µm keep the width, length,
on-resistance and gate load of the switch and cut the length term by a square root of two,
which predicts 2.1 dB less carrier spread. A longer switch would cut it too, but it slows the
switch gates, which had 1.2 ps of margin to the 35 ps row at ss_cold.

The switches are now 16 fingers of 2 µm, the sense fingers stay copies of a core finger (six of
2 µm on each gate), the reference is two of them, and the replica switches of the benches have
16 fingers. The same balance run then gave -32.51 dBc worst (sample 19), and the rms of the
20 samples fell from -35.1 to -39.9 dBc, more than the 2.1 dB predicted. The samples are drawn
afresh with every device that is added, so two runs compare only in their spread. The switch
gate falls in 34.3 ps at ss_cold on the extracted core (33.8 ps before).

The kit draws a length variation for each device whatever its width. The improvement rests on
that model, in which narrower fingers are independent draws.

These runs are scratch runs outside CI; the CI figures are in the README and the datasheet.
