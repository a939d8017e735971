# The conduction loop after a code step

The first landed loop locked every code but was slow and badly damped after large steps: after
code 7 to code 0 the lines stopped conducting for 30 to 50 ns and code 0 was still moving 100 ns
later at three corners, and the step from code 0 to code 7 overshot by up to 49 %. This note
keeps the steps that fixed most of it and the ones that failed. Every figure comes from runs
outside CI on the schematic leaves with kit models and one ngspice thread: a code-step deck
(LO from t = 0, code 0, 7, 0, 4 and 3, conduction averaged over 10 ns windows, measured with a
bench finger on ga_n at a 10 mV drop) and `signoff sim` of the project's lock bench on the
scratch netlists (conduction per LO period, lock time to 1 %, overshoot). The core was the
schematic core in the code-step deck and the extracted core in the lock bench.

## A code step wound up the integrator

At tt the step from code 7 to code 0 moved sense up by 45 mV within 4 ns. The decoder changed the
sink leg at once, but the lines kept conducting at code 7 for about 2.6 ns, until the preset on
vbn had moved them, so about 35 uA of sense current ran into 2 pF against a 1 uA sink. The trim
followed that excursion and stopped the lines, and a dead line recovers only on the code-0 sink
(about 0.75 mV/ns). Fix: the sink legs follow the code through an RC delay (80 kohm of rppd into
73 fF, then two inverters), so they switch about when the lines do. With a 2.5 ns delay and
nothing else changed, code 0 after the step no longer died at ss_hot or ss_cold, and the step up
at ss_cold overshot by 0.7 % instead of 24 % (code-step deck, 10 ns windows).

## The trim followed sense 4 ns late

In the same runs vtrimn lagged sense by 3 to 4 ns. The preamplifier loads were 30 kohm on the
gates of the transconductor, about 1.5 ns, ahead of the two trim diodes. Fix: 12 kohm loads at
30 uA a side (the same 0.36 V drop) and an input pair of 40 um by 0.5 um, near weak inversion,
so the preamplifier keeps a gain near 5 with a fifth of the old time constant.

## Code 0 settled with a 20 ns time constant

With the delay and the faster preamplifier there was no overshoot left, but code 0 approached its
lock with a time constant of 18 to 25 ns at tt and ss_hot, and took about 90 ns after the step.
Each code's loop gain goes with its sense current times the slope of its conduction against the
starving current, which is about six times larger at code 7 than at code 0. On 0.7 pF code 0
locked within 40 to 60 ns, but code 7 then overshot by 7 to 14 % at ss_hot, ss_cold and ff_cold
(10 ns windows).
Fix: 0.7 pF for every code and 1.9 pF more (CXB) for codes 4 to 7.

## A tail that followed the code raised the trim floor

To raise the gain of codes 0 and 1 alone, the transconductor's tail was tripled at those codes.
The preamplifier's output swings only about 0.35 V, which then could not steer the larger tail
off, so the smallest trim was too large: code 0 read 0.0006 of a period at tt and none at ss_hot
(code-step deck). The tail was left as it was.

## Holding CXB at vref moved vref

CXB was first held at vref through a switch while out. Leaving at code 7 to code 0, it carried
the code-7 sense voltage, about 20 mV below vref, onto the drop reference, and the drop took
60 ns to recover at tt. Fix: CXB keeps its own voltage while out, with a keeper of a few megohms
to vref only for the operating point. CXB joins at once when code2 rises and leaves about 11 ns
after it falls (a NOR of code2 and a second, slower RC copy), so the step down from code 7 winds
up on the large capacitor. With CXB leaving together with the sink, ss_cold still fell dead for
about 15 periods after the step down, and ff_cold overshot 18 % on the step up.

## Longer trim devices

The trims beside the starving devices are 0.13 um long and carry 50 to 62 % of the starving
current at lock (probe of DS1 and TR1 at tt and ss_hot), so their mismatch sets much of the A/B
width difference. Trims of 4 um by 0.5 um and 8 um by 0.5 um, with their diodes 0.5 um long,
moved the whole trim range: code 7 at tt locked at 0.069 of a period with the trim at its floor,
and code 0 at tt and code 7 at ss_cold oscillated with a 20 ns period (code-step deck, with the
0.7 pF integrator). This is the second failed attempt at longer trims; the first (16 um by
0.5 um and 32 um by 0.5 um) rang at ss_cold. The trims stay short.

## A charge dummy on the CXB switch

A slow tail remains at code 0 after the step down, 4 to 6 % of the conduction decaying with
about 25 ns. A dummy PMOS driven in antiphase beside the CXB switch, to cancel its channel
charge, left the tail as it was (lock bench at tt and ss_hot), so the switch's charge is not its
cause, and the dummy was not kept.

## Where it stands

| lock bench, scratch netlists of the landed loop | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| lock after code 0 to 7 | 45.5 ns | 51.3 ns | 48.3 ns | 30.3 ns |
| overshoot after code 0 to 7 | 0.01 % | 0.04 % | 0.02 % | 8.0 % |
| lock after code 7 to 0 | still drifting 0.13 % | still drifting 0.10 % | 65.1 ns | 47.2 ns |

The step down is met at ss_cold and ff_cold. At tt and ss_hot the conduction is inside 1 % of
its final value about 60 ns after the step, but the halves of the last eight periods still differ
by 0.10 to 0.13 %, against 0.1 %, because of the slow tail above. With the same loop the start-up
bench locks 101 ns after a 10 ns ramp at tt and not by the end of the run at ss_hot: at power-up
the lines conduct 0.3 of a period before the trim acts, the trim runs to its end, and the
conduction falls to about 0.009 before it climbs back to code 7 with a time constant near 25 ns,
most likely the trim nodes unwinding on their 2 uA standing currents (not yet checked by a probe).
