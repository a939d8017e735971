# The conduction loop: what failed on the way to angle_lock

angle_lock locks the sensed conduction of the switch gates to a ratio that the code selects. Six
sense fingers (three core switch fingers on ga_n, three on gb_n) drain into the sense node, one
reference finger held on drains into ref, and an amplifier holds ref at the sense voltage, so both
see the same drop from vcm_s whatever that drop is. One of eight sink legs, a mirror of the
reference current, pulls its share out of sense, and sense integrates the difference on 2 pF. A
preamplifier and a transconductor turn the distance of sense from vref into the trim currents of
small devices beside every starving device of both delay lines. The code also selects a preset of
the common starving bias, so the trim only has to cover the corners. This note keeps the failed
steps of that design, all from scratch decks run outside CI (the landed lo_input, driver and
schematic mixer_core with the sense fingers, kit models, one ngspice thread), so that the next
change starts from them.

## An ideal loop first

With the sense drains held by ideal sources 40 mV below vcm_s and the sense current measured,
the bench conduction (one finger on ga_n at 10 mV, source at vcm) read 0.81 to 0.84 of the
sensed figure at 0.01 of a period and 0.53 to 0.64 at 0.002, against 0.97 to 1.0 at a 10 mV
drop. Runts are weighted by their overdrive, so the loop locks on the sensed figure and the
targets are read on the bench figure it gives. With an ideal tracking sink and an ideal gain
stage (25 V/V, one pole at 300 MHz) around the transistor lines, code 0 locked at 0.0046 to
0.0050 of a period at all four corners within 50 ns, once the preset of code 0 was lowered from
45 to 35 uA for ss_cold.

## The preset sat on the dead side at ss_cold

A preset of 45 uA gave a dead line at ss_cold with the trim at rest, and a dead line carries no
sense current, so the loop held it there (a false lock). An open-loop staircase at the same
corner read 0.062 of a period at 50 uA, so the line's state depends on its history near the dead
end. Fix: every preset sits well on the conducting side (code 0 near 40 uA into 4 um of diode,
three times that in each starving NMOS), and the trim only adds current.

## Trimming the NMOS stages alone saturated

Trim devices beside the two NMOS-starved stages moved code 7 from 0.15 to only 0.11 of a period
over their whole range, because the PMOS-starved middle stage then sets the delay. Fix: a PMOS
trim beside that stage too, driven from the same trim current through a PMOS diode.

## The reference amplifier had no headroom

With an NMOS input pair and a PMOS mirror load, the amplifier that holds ref at the sense voltage
left its first stage in triode at ss_cold (1.05 V of supply, inputs near 0.82 V), and the two
drops differed by 14 to 30 mV. A two-stage version recovered too slowly from its rail at rest.
Fix: NMOS followers shift both inputs down by a gate-source voltage into a PMOS pair with an NMOS
mirror load, one stage, whose output is the gate of the reference sink. The sink units are
0.15 um by 2 um, so that gate sits near 0.45 V, inside that stage's range.

## The trim nodes were pumped by the lines

The trim devices' gate-drain capacitance couples the starved source nodes, which swing every
half period, into the small diodes that set the trims. With little current in those diodes the
coupling rectified into a floor of 0.65 to 0.75 V on vtrimn, so the loop could not take trim
away, and code 0 at ss_hot locked 30 % wide. Fix: 0.25 pF on each trim node and about 2 uA
standing in each diode, which keeps the trim path's pole near 0.5 ns.

## The transconductor ran out of range

The first transconductor (1:16 mirrors into the trims) gave far more trim at balance than any
corner needed, so sense settled 40 to 120 mV below vref, with a sense drop of up to 145 mV, and
with 1:8 mirrors and half the tail it gave too little at code 0, so sense rose to vcm_s and the
drop collapsed to a few millivolts. Fix: a 1:8 mirror, a tail of twice the preset diode current
(so the trim scales with the code's preset), and wider transconductor devices so that the whole
trim range sits within about 50 mV of sense.

## Sense fell to 0.3 V at rest

With the LO at rest the sense fingers carry nothing and the sink pulls sense down until a
diode-connected clamp stops it 0.5 V below vcm_s. Once the LO arrived, sense took 25 to 30 ns to
climb back, because the sense and sink currents both grow with the drop. Fix: a comparator clamp
that turns a PMOS from vdd on while sense is below vcl (80 mV below vcm_s) and is off 30 mV
above it. Code 7 then locked within 30 to 50 ns of the operating point.

## A switched integrator capacitor dumped its charge

To raise the loop gain at the low codes, 2 pF of the sense capacitor was switched in for codes 4
to 7 only. Floating while off, it dumped its charge into sense at the step from code 3 to code 4
(tt), which pushed sense 40 mV above vcm_s. There the reference current, and so every sink,
vanishes, and the dead line held sense there for 90 ns (a second false lock). Fix: a fixed 2 pF,
and an overrange clamp, a comparator that pulls sense down hard once it rises past vhi (10 mV
below vcm_s).

## Larger trims made the loop ring

The CI run of commit 8d71218 drew the 20 mismatch samples afresh, and the A/B offset (-10.2 to
19.6 ps) and width difference (-14.6 to 29.6 ps) spread about twice as far as before the loop,
with one sample at -34.65 dB of 2fLO against -35 dB. The short trim devices (4u/0.13u and
8u/0.13u) carry much of the starving current at lock, and their current mismatch is several
times the 0.7 % budget of a starving device. Trims of 16u/0.5u and 32u/0.5u (with their diodes
scaled alike) put about four times the gate capacitance on the trim nodes, and the loop rang at
ss_cold around codes 3 and 4 with the conduction swinging between 0.007 and 0.038 (scratch run of
the code-step deck). The short trims stay until the loop is retuned around larger ones.

## Still open

After a step from code 7 to code 0 the line overshot into a dead code for 30 to 50 ns, and the
step up overshot by up to 49 % (CI run of commit 8d71218). The note "The conduction loop after a
code step" gives the fixes (a delayed sink, a faster trim path and an integrator sized per code)
and what is still open.
