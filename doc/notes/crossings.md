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

The codes, startup and lock benches ran once more at the five crossings for the circuit of
commit 7b84837, with the conduction loop (`signoff sim` of each bench on a scratch configuration
that holds the five crossings as its corners, schematic leaves, the extracted core in the codes
bench, one ngspice thread a run). The lock bench gives the conduction per LO period with the LO
arriving at 20 ns at code 0, after the step to code 7 and after the step back.

| crossing | code 0 | code 7 | lock 0 to 7 | overshoot | lock 7 to 0 | loop power | fLO tone on vbn |
|---|---|---|---|---|---|---|---|
| ff, 1.08 V, 85 °C, bcs | **0.0320** | **0.0700** | 19.8 ns | **14.5 %** | **not locked** | 0.285 mW | **1.12 mV** |
| sf, 1.20 V, 27 °C | 0.0041 | 0.0803 | 41.1 ns | 0.09 % | 64.2 ns | 0.304 mW | **0.33 mV** |
| fs, 1.20 V, 27 °C | 0.0046 | 0.0854 | 52.3 ns | 0.02 % | **still drifting 0.46 %** | 0.324 mW | **0.33 mV** |
| ss, 1.08 V, -40 °C, bcs | 0.0064 | 0.0814 | 36.4 ns | 0.00 % | 58.3 ns | 0.225 mW | 0.05 mV |
| ff, 1.32 V, -40 °C, wcs | 0.0047 | 0.0851 | 37.2 ns | 3.9 % | 69.7 ns | 0.432 mW | 0.06 mV |

| crossing | LO start-up | settled LO duty | loop lock, 10 ns ramp | loop lock, 100 ns ramp |
|---|---|---|---|---|
| ff, 1.08 V, 85 °C, bcs | 16.3 ns | 49.78 % | 73.6 ns | 58.6 ns |
| sf, 1.20 V, 27 °C | 17.6 ns | **49.03 %** | 94.9 ns | 76.1 ns |
| fs, 1.20 V, 27 °C | 18.8 ns | **50.81 %** | 102.4 ns | 88.6 ns |
| ss, 1.08 V, -40 °C, bcs | 18.9 ns | 50.14 % | 85.2 ns | 60.1 ns |
| ff, 1.32 V, -40 °C, wcs | 17.6 ns | 49.80 % | 71.0 ns | 61.0 ns |

| crossing | conduction, code 0 | conduction, code 7 | smallest step | span | model error |
|---|---|---|---|---|---|
| ff, 1.08 V, 85 °C, bcs | **0.0312** | **0.0700** | **-0.04 dB** | **1.95 dB** | 0.58 dB |
| sf, 1.20 V, 27 °C | 0.0041 | 0.0803 | 1.26 dB | 14.67 dB | 0.66 dB |
| fs, 1.20 V, 27 °C | 0.0046 | 0.0854 | 1.36 dB | 14.97 dB | 0.66 dB |
| ss, 1.08 V, -40 °C, bcs | 0.0063 | 0.0814 | 1.34 dB | 12.44 dB | 0.70 dB |
| ff, 1.32 V, -40 °C, wcs | 0.0047 | 0.0851 | 1.30 dB | 14.17 dB | 0.67 dB |

The codes bench holds the span above 12 dB and every step above 1.2 dB at four of the five
crossings, with no dead code and the model within 0.7 dB.

The loop fails at ff with 1.08 V and 85 °C. It holds the sensed conduction at code 0 on its
target (0.0045 of a period), but the switches conduct 0.032: the sense fingers read 0.14 of the
bench conduction there, against 0.61 to 0.97 at the other crossings, and the sense node swings
100 mV peak to peak at code 0 (about 4 mV at tt). The loop of commit 34e7473, before this change,
fails there in the same way (code 0 at 0.0247, a ratio of 0.17, a 36 mV swing; lock bench on
its netlists), so the sensing itself breaks at that crossing, where vcm_s sits only 0.13 V below
the supply. The cause was not found in this run. It is listed in `signoff/pending`
(crossing_ff_hot_lock) with its figures.

At sf and fs the loop's bias nodes carry 0.33 mV at fLO against the 0.25 mV budget. The LO duty
is off by about 1 % there (lo_duty_crossings), so the A and B pulses load the common bias unevenly
once a period. The step back to code 0 at fs is within 1 % after about 60 ns but still drifts
0.46 % over the last four periods, the same slow tail as at tt and ss_hot (note "The conduction
loop after a code step"). The start-up lock misses the 45 ns budget at every crossing, as it does
at the four corners (startup_lock_time).
