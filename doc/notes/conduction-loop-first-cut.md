# The first conduction loop did not settle

The span needs code 0 near 0.005 of a period at every corner, which an open-loop delay cannot
hold (note "Code 0 does not track the switch turn-on over temperature"). The plan locks the
conduction instead: one sense finger on each switch gate, a reference finger held on, and a loop
that trims the starving bias of both delay lines until the sensed conduction equals a target
that the code selects. A first cut of that loop was built and run outside CI and did not settle.
This note keeps what its runs showed. The loop in the product (angle_lock) started from them, and
its own failed steps are in the note "The conduction loop: what failed on the way to angle_lock".

Every run here was a scratch netlist: lo_input, angle_gen (changed as described below), the
driver and the schematic mixer_core with two sense fingers (4 um by 0.13 um, one finger of a
core switch, source at vcm_s, bulk at vdd_f), the 50 ohm baseband at vcm +/- 100 mV DC and the
PA input as load. Conduction was read from bench replica fingers on ga_n and gb_n (10 mV across,
source at vcm) over whole LO periods.

## The line could not reach code 0

With the starving bias forced from a current into a 2 um by 1 um diode, the landed lines went
no narrower than 0.0116 of a period at tt (350 uA). Their last stage is starved from vbx, a
fixed fraction of vdd, and that stage with the lead sets a floor. With the last stage on the
common bias too, the floor fell only to 0.0093 at tt and 0.0117 at ff_cold (650 uA into an
8 um diode). Halving the first lead stage of both phases (1 um and 0.5 um) slows the lead by
about 10 ps, and then the conduction runs from about 0.2 down to below 0.001 at every corner
within a sane current range (2 um by 1 um diode, ideal current, scratch):

| bias current (uA) | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| 15 | 0.197 | 0.170 | 0.196 | 0.238 |
| 22 | 0.149 | 0.129 | 0.134 | 0.172 |
| 30 | 0.097 | 0.073 | 0.065 | 0.111 |
| 40 | 0.057 | 0.024 | 0.0077 | 0.072 |
| 55 | 0.026 | 0.0006 | 0.0003 | 0.041 |
| 75 | 0.0044 | 0.0002 | 0.0001 | 0.020 |
| 100 | 0.0009 | 0.0002 | 0.0000 | 0.0055 |
| 130 | 0.0008 | 0.0001 | 0.0000 | 0.0005 |

A and B stay within a few percent of each other except at the runt end at the slow corners
(0.0235 against 0.0272 at ss_hot, 40 uA). An earlier staircase that averaged over 4.8 LO periods
showed large, false A/B differences and negative mean currents: the channel charge of a
partial pulse at the window edge is of the order of 2 fC, which is 0.4 uA over 6 ns. Every
mean current of a sense or replica finger must be taken over whole periods.

## The loop

The sense drains (sense_a and sense_b tied) form one node X. Eight legs behind a 3-to-8 decoder
(three series NMOS switches per leg, gated by the buffered code bits or their complements) sink
2, 3, 5, 7, 11, 17, 26 or 40 units of 50 nA from X, each unit 0.5 um by 10 um of NMOS. The
reference finger's drain Y carries 200 units (10 uA). So X settles at the same voltage as Y
only when the sum of the A and B conductions is the sink ratio, and each drain is then near
vcm_s less I0/g, about 10 mV. An amplifier compares X with Y and drives a PMOS that adds
current to a 2 um by 1 um diode fed by an rppd base current, and that diode's gate is the
common starving bias. vcm_s is the midpoint of two 300 ohm rppd from bb_p and bb_n with 2.4 pF
of MIM to ground.

What each step showed (tt):

1. A 5-transistor amplifier (40 um by 5 um NMOS pair, PMOS mirror load) had too little headroom
   with an 8 um by 2 um load. Its input pair sat in triode and the output never left 0.55 V.
   A 40 um by 1 um load fixes the headroom (output swings 0.6 to 1.07 V).
2. One stage gives a DC gain near 30. The trim needs about 0.15 V at the output, so X would sit
   about 5 mV from Y, half of the 10 mV drop, which is a 50 % error in conduction.
3. Two stages (a PMOS common-source second stage at the current density of the mirror load, so
   that its input sits at the mirror's level) bring the systematic offset within 0.3 mV at tt,
   ss_cold and ff_cold and the gain to several hundred.
4. Closed, with the 40 um by 5 um pair or a 24 um by 3 um pair that shrinks X, and 18 to
   100 kohm in series with 0.15 to 2 pF from the output to the first stage's output (a PI
   integrator), the loop never settled in 100 ns. It either ran a relaxation
   cycle between a conduction near 0.18 and a dead line (period 40 to 100 ns) or slewed
   for 100 ns before it reached the code-7 target.

## Why

The error signal of X is a current into X's capacitance (the finger drains and the amplifier's
input gate, about 0.8 pF). At code 0 the largest error current is the sink itself, 100 nA, so
once the line overshoots into a dead code, X falls by only 0.12 mV/ns, and the loop waits tens of
nanoseconds for its own error. At code 7 the same node is twenty times faster, so any gain that
is fast enough at code 0 is unstable at code 7. On top of that, the PMOS trim device is off for
the first 0.3 to 0.4 V of output swing, which the integrator must slew through at a few mV/ns,
and the plant's slope grows sharply near the dead end of the line (conduction from 0.026 to
0.0044 for 55 to 75 uA at tt).

Power-up adds one more case. The operating point is taken with the LO at rest, so the sense
fingers are off and the code-0 sink pulls X to ground. With a preset at the code-0 target the
loop then held the preset (no false lock), but X climbed back at only 3 mV/ns and was still
0.2 V below Y after 200 ns.

## The sense drain reads high

With a fixed preset near the code-7 target (0.092, tt) the loop did not hold the preset but moved
the line to a conduction of 0.060 by the replica fingers, where the sense node balanced its sink
(40 units against the 200 of the reference, a sensed conduction of 0.1). The sense finger reads
about 1.7 times too much. A bench of one finger alone shows why (scratch, tt, ideal gate pulse of
25 ps edges, source at 0.9 V through 150 ohm and 2.4 pF). With its drain on an ideal source at
0.89 V the finger draws 0.915 uA at a 125 ps pulse and 0.193 uA at a 20 ps pulse. With the drain
on 0.8 pF and a sink of exactly those currents, the drain settles 3.1 mV higher (0.8931 V and
0.8930 V), not at 0.89 V. The gate's 1.2 V fall couples through the gate-drain capacitance and
pulls the drain down during each pulse by a few millivolts, so the drop during conduction is
larger than its mean, and the channel charge adds to it. Against a 10 mV drop that is an error of
about 30 % at both widths. It falls with the drain capacitance, so a drain held within 0.3 mV
needs several picofarads, which makes code 0 slower still, or a cancelling charge from a dummy
driven by the opposite edges. The plan's sense (drains held at vcm_s - 10 mV with an offset sigma
of 0.3 mV) must hold that during the pulse as well as on average.

## What the next cut needs

- A preset of the bias for each code from the same decoder, so that the loop trims a few tens
  of percent rather than the whole range, and the trim device biased into conduction at the
  middle of its range.
- Loop gain scaled with the code, inversely to the sink ratio, for example through the tail
  current of the first stage from a reversed ladder of decoded legs, to keep the crossover
  within 2:1 over the codes.
- A smaller X node (a smaller input pair costs offset: 24 um by 3 um already gives about
  0.65 mV of offset sigma for the pair, against the 0.3 mV the sense accuracy needs), or a
  current-mode integrator that holds X at a virtual ground.
- A sense drain that stays within a small share of the 10 mV drop during the pulse, not only on
  average (see above).
- The changed lines (last stage on the common bias, slower first lead stage) go into angle_gen
  together with the loop, because they only move the range that the bias must cover.
