# The carrier comes from the core switches

The carrier at 3fLO with the baseband at its common mode is first order in the mismatch between
the out_p and out_n halves of the core. To see which devices set it, we reran the balance deck
with the kit's mismatch switched off (`mm_ok=0`) on every device except one group, with the same
seeds as the CI samples (`.option seed=1` to `seed=20`), at tt. The netlists were those of the
last CI run: schematic leaves and the extracted mixer_core, in which every finger of a switch is
its own device with its own draw. The core groups ran all 20 seeds. The other groups cannot
unbalance out_p against out_n to first order, so they ran three seeds each, enough to show that.

| group with mismatch | seeds | carrier, worst | carrier, median | lo2, worst | offset, sd | width difference, sd |
|---|---|---|---|---|---|---|
| all devices (the CI run) | 20 | -31.1 dBc | -39.2 dBc | -40.9 dB | 4.05 ps | 4.64 ps |
| core switches | 20 | -30.5 dBc | -39.8 dBc | -52.9 dB | 0.00 ps | 0.04 ps |
| core feet | 20 | -43.0 dBc | -53.7 dBc | -57.2 dB | 0.00 ps | 0.02 ps |
| NAND2 narrowers | 4 | -76.1 dBc | | -59.5 dB | 0.08 ps | 0.98 ps |
| driver chains | 3 | -76.0 dBc | | -47.1 dB | 3.12 ps | 2.53 ps |
| delay lines | 3 | -76.1 dBc | | -52.1 dB | 0.23 ps | 2.00 ps |
| splitter and lead buffers | 3 | -76.0 dBc | | -50.1 dB | 1.91 ps | 2.86 ps |
| code bias | 3 | -76.1 dBc | | -60.6 dB | 0.00 ps | 0.00 ps |
| lo_input | 3 | -76.0 dBc | | -50.3 dB | 1.47 ps | 0.03 ps |
| top level (filter, decoupling) | 3 | -76.1 dBc | | -60.5 dB | 0.00 ps | 0.00 ps |
| none | 1 | -76.1 dBc | | -60.5 dB | | |

The switches alone give the carrier of the whole run, sample for sample in the spread, and the
feet come next, 12 dB lower. Everything ahead of the core leaves the carrier at the -76 dBc of
the systematic case and only moves lo2, through the A/B offset (chains, splitter, lo_input) and
the width difference (splitter, chains, delay lines). Their standard deviations add up to
those of the whole run.

The switches mismatch mostly through the kit's length variation, 2 nm (one sigma) per device
whatever its size, which is 1.5 % of the current of a 0.13 um finger. Eight fingers a switch
average it to about 0.5 %, against 0.2 % from the threshold. The carrier would need about three
times less to reach the -40 dBc stretch, so nine times as many fingers for the same width, or a
longer switch that costs gain. Neither is a cheap way there, so the core was left as it is.

The carrier figures of this note were read against cg3 times the source's 200 mV, which the
pins never see, so they read 1.6 dB low. Against the sideband on the pins the row missed, and
the switches were split into 16 fingers of 2 µm (note "The carrier was read against the source,
not the pins").

These runs are scratch runs of the committed circuit, outside CI. The mm_ok switch was set only
in the scratch copies.
