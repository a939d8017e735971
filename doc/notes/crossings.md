# Crossings

We ran the shortest bench of each block once, outside CI, at the crossings that the four
sign-off corners leave out: ff at 1.08 V and 85 °C (res and cap bcs), sf and fs at 1.20 V and
27 °C, and the two cases of passives against transistors, ss with bcs passives at 1.08 V and
-40 °C and ff with wcs passives at 1.32 V and -40 °C. The baseband common mode was 0.95 V for
ff, 0.90 V for sf and fs and 0.85 V for ss. Each run took the netlists of the committed
schematics (xschem leaves, the extracted mixer_core in the codes bench) and the project's own
decks with the corner's model sections, temperature and supply; the figures come from
upmix.measure and upmix.settle as in CI. All are simulations of the schematic except the core,
which is the extracted layout.

## lo_input (startup and loop benches)

| crossing | startup_ns | settled LO duty | loop phase margin |
|---|---|---|---|
| ff, 1.08 V, 85 °C, bcs | 7.57 ns | 49.83 % | 83.8° |
| sf, 1.20 V, 27 °C | 8.84 ns | 49.06 % | 83.6° |
| fs, 1.20 V, 27 °C | 8.83 ns | 50.86 % | 84.1° |
| ss, 1.08 V, -40 °C, bcs | 6.40 ns | 50.14 % | 80.0° |
| ff, 1.32 V, -40 °C, wcs | 10.06 ns | 49.87 % | 83.9° |

Start-up and the loop hold everywhere. The LO duty misses ±0.25 % at sf and fs, as in the first
circuit, which is an A/B offset of about -11.7 ps at sf and +10.7 ps at fs (C7, open).

## angle_gen (angle_gen_widths bench, ideal LO into the splitter)

| crossing | width A / B, code 0 | width A / B, code 7 | A/B offset |
|---|---|---|---|
| tt (reference) | 43.07 / 42.92 ps | 99.02 / 99.36 ps | -8.7 ps |
| ff, 1.08 V, 85 °C, bcs | 51.09 / 50.93 ps | 101.06 / 101.20 ps | -4.0 ps |
| sf | 44.40 / 44.30 ps | 104.22 / 104.56 ps | 1.3 ps |
| fs | 41.85 / 41.66 ps | 94.84 / 95.14 ps | -16.5 ps |
| ss, -40 °C, bcs | 58.40 / 58.51 ps | 122.64 / 123.41 ps | -9.6 ps |
| ff, -40 °C, wcs | 27.66 / 27.53 ps | 87.01 / 87.59 ps | -3.9 ps |

The widths are the overlaps of lo_t and lo_tdn (A) and lo_c and lo_cdn (B) at the driver inputs.
The systematic A/B width difference stays within 0.8 ps at every crossing, and within 0.4 ps at
sf and fs, inside the 3 ps budget (V8), because each width passes one line only. The offset of
this bench comes from the ideal input edge and the splitter. The whole circuit, driven by
lo_input, reads about -0.2 ps at tt, and its offset at sf and fs follows the LO duty above.

## Whole path (codes bench)

| crossing | conduction, code 0 | conduction, code 7 | smallest step | span |
|---|---|---|---|---|
| ff, 1.08 V, 85 °C, bcs | 0.0372 | 0.0962 | 0.21 dB | 2.6 dB |
| sf | 0.0181 | 0.0885 | 0.35 dB | 6.5 dB |
| fs | 0.0209 | 0.0844 | 0.36 dB | 6.5 dB |
| ss, -40 °C, bcs | 0.0496 | 0.1222 | 0.09 dB | 2.3 dB |
| ff, -40 °C, wcs | 0.0076 | 0.0724 | 0.55 dB | 10.9 dB |

Every code conducts and every step is positive at all five crossings, so the codes that the
first circuit lost at ss with bcs passives are back. The span misses 12 dB at every crossing,
for the reason of the note "Code 0 does not track the switch turn-on over temperature": code 0
is too wide wherever the switches turn on early. The span stays open in signoff/pending.

## The locked circuit

The codes, startup and lock benches were not run at these crossings for the circuit with the
conduction loop (commit 8d71218 on). The item stays in `signoff/pending` (crossings_locked).
