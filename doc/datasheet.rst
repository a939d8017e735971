upmix datasheet
===============

upmix is the transmit upconversion mixer of a 2.4 GHz low-power radio in IHP SG13G2. It takes a
10 MHz differential baseband and an 800 MHz LO sine and puts the baseband on the third LO
harmonic, so the wanted sideband lands at 2.41 GHz at the input of a PA driver. The core is a
differential passive harmonic mixer built from sg13_lv inverters: two narrow pulses a period,
half a period apart, connect each output to one baseband pin and then to the other, and weak
NMOS feet hold the outputs between pulses. A 3-bit code selects the conduction angle of the
switches, which a loop locks by sensing copies of the switch fingers on the switch gates, and so
the output level. Code 7 is the best code.

Every figure below names its source and its run. "Transistors" means the whole circuit with
lo_input, angle_gen, angle_lock, the driver and the power-up bypass simulated from their
schematics and mixer_core from its extracted layout (capacitance only). "Model" means the Fourier
model of ``upmix/model.py``, fed at each corner by the codes bench. The CI run is ``.ci/run`` in
a clean clone with an empty HOME and the machine's usual PATH, on 24 December 2026 (``signoff
run signoff/upmix.toml``, commit 97a2ccf); its corners are those of the specification, and its
mismatch rows take 20 fixed-seed samples at tt.

Block diagram
-------------

::

              vdd ─┬─[rppd 17.4 Ω]───┬── vdd_f (1.2 nF MOS decoupling), supply of every block
                   └─[powerup_bypass]┘   (on while the drop exceeds 8 % of vdd, off below 5 %)
                                     │
   lo_in ─► lo_input ─lo─► angle_gen ─lo_t, lo_c, lo_tdn, lo_cdn─► driver ─t, c, tdn, cdn─► mixer_core ─► out_p, out_n
            (coupling C,   (splitter, leads,                       (four chains    (two NAND2 narrowers,
             self-biased    two starved delay                       of two          four PMOS switches,
             inverter)      lines with trims)                       inverters)      eight NMOS feet,
                                   ▲                                                 12 sense fingers)
                                   │ vbn, vtrimn, vtrimp                                 │ sense, vcm_s
                                   └────────────── angle_lock ◄──────────────────────────┘
                                                   ▲       ▲
                                          code2..code0     bb_p, bb_n

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 18 12 70

   * - pin
     - direction
     - level and use
   * - lo_in
     - input
     - 800 MHz sine, 400 mV peak from 50 Ω, AC coupled on chip (16 µm by 16 µm MIM)
   * - bb_p, bb_n
     - input
     - baseband at vcm ± 100 mV peak, 10 MHz, from 50 Ω each; vcm is 0.85 to 0.95 V and is the
       core's only other source of charge; 300 Ω of rppd from each pin to vcm_s, the source of
       the sense fingers (600 Ω between the pins)
   * - code2, code1, code0
     - input
     - static CMOS levels (vss or vdd), code 7 the best code; they select the conduction that the
       loop locks (a sink leg and a preset of the starving bias in angle_lock)
   * - out_p, out_n
     - output
     - differential RF output into the PA-driver input (8 nH, 545 fF in all, 969 Ω, Q of 8)
   * - vdd
     - supply
     - 1.08 to 1.32 V, filtered on chip to vdd_f for the whole LO chain
   * - vss
     - supply
     - ground

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 16 16 16 16 16 20

   * - corner
     - MOS
     - vdd
     - temperature
     - vcm
     - resistors, capacitors
   * - tt
     - typical
     - 1.20 V
     - 27 °C
     - 0.90 V
     - typical
   * - ss_hot
     - slow
     - 1.08 V
     - 85 °C
     - 0.85 V
     - worst case
   * - ss_cold
     - slow
     - 1.08 V
     - -40 °C
     - 0.85 V
     - worst case
   * - ff_cold
     - fast
     - 1.32 V
     - -40 °C
     - 0.95 V
     - best case

Performance
-----------

Min and max are over the four corners, typ is tt. The mismatch rows (carrier and 2fLO) give
the spread of the 20 samples at tt, with the median as typ. The other rows were not run over
mismatch.

.. list-table::
   :header-rows: 1
   :widths: 30 12 10 10 10 28

   * - figure (bench)
     - specification
     - min
     - typ
     - max
     - source, run
   * - sideband gain at 2.41 GHz, code 7 (sideband)
     - at least -18 dB
     - -11.04 dB
     - -9.79 dB
     - -9.49 dB
     - transistors, CI run
   * - main function at tt: the same sideband gain at the typical corner (sideband)
     - at least -18 dB
     -
     - -9.79 dB
     -
     - transistors, CI run
   * - lower sideband at 2.39 GHz (sideband)
     - reported
     -
     - -9.81 dB
     -
     - transistors, CI run
   * - power, vdd and baseband pins, code 7 (sideband)
     - at most 5 mW at tt
     - 1.98 mW
     - 2.77 mW
     - 3.84 mW
     - transistors, CI run
   * - cg3 span, code 7 over code 0 (codes)
     - at least 12 dB
     - 13.13 dB
     - 14.66 dB
     - 14.66 dB
     - transistors, CI run
   * - smallest cg3 step between codes (codes)
     - at least 0 dB
     - 0.71 dB
     - 1.31 dB
     - 1.39 dB
     - transistors, CI run
   * - best-code conduction (codes)
     - at most 1/6 at ss
     - 0.079
     - 0.083
     - 0.085
     - transistors, CI run
   * - code-0 conduction, locked (codes)
     - 0.004 to 0.0065 (loop budget)
     - 0.0045
     - 0.0045
     - 0.0055
     - transistors, CI run
   * - bench over sensed conduction at code 0 (codes)
     - ±10 % over the corners (loop budget)
     - 0.71
     - 0.87
     - 0.87
     - transistors, CI run; spread about ±10.2 %, open
   * - model against transistors, largest over the codes (codes)
     - at most 1 dB
     - 0.65 dB
     - 0.69 dB
     - 0.77 dB
     - model and transistors, CI run
   * - carrier at 3fLO, baseband at vcm, against the sideband on the pins (balance)
     - at most -30 dBc
     - -54.5 dBc
     - -44.9 dBc
     - -32.5 dBc
     - transistors, CI run, 20 samples
   * - carrier stretch goal (balance)
     - at most -40 dBc
     -
     -
     - **-32.5 dBc**
     - transistors, CI run; missed
   * - 2fLO over 3fLO, 200 mV DC input (balance)
     - at most -35 dB
     - -55.4 dB
     - -43.2 dB
     - -38.9 dB
     - transistors, CI run, 20 samples
   * - ripple spur, 10 mV peak (20 mV peak to peak) at 35 MHz on vdd, settled supply (ripple)
     - at most -30 dBc
     - -43.2 dBc
     - -38.6 dBc
     - -31.3 dBc
     - transistors, CI run
   * - start-up from a 10 ns and a 100 ns ramp on the vdd pin, through the filter, the worse
       ramp (startup)
     - at most 50 ns
     - 13.8 ns
     - 17.6 ns
     - 23.9 ns
     - transistors, CI run
   * - lo_input loop phase margin (loop)
     - at least 60°
     - 81.3°
     - 83.9°
     - 83.9°
     - transistors, CI run
   * - output noise density at 2.41 GHz, code 7 (codes)
     - reported
     - 2.71 nV/√Hz
     - 3.26 nV/√Hz
     - 3.73 nV/√Hz
     - .noise estimate of the extracted core, CI run

The cg3 span is met at every corner now that the conduction is locked (see "Conduction loop"
below). angle_lock's devices stand ahead of the blocks in the netlist, so every mismatch sample
draw afresh with every change to it. The carrier row is met by all 20 samples (-32.5 dBc worst),
read against the sideband that the documented baseband gives on the pins, cg3 times the 165.1 to
166.0 mV that the 200 mV source puts across them. The 2fLO row is met too (-38.9 dB worst), with
the A/B offset at -8.5 to 15.7 ps and the width difference at -15.9 to 17.5 ps. The short trim devices of the lines carry half the starving
current, so their mismatch is a large share of that spread (note "The conduction loop after a
code step"). The carrier misses its stretch goal, which is reported and not bound. The carrier
comes from the mismatch of the four core switches, mostly from the kit's length variation of
each finger, which is why each switch is drawn as 16 fingers of 2 µm (notes "The carrier comes
from the core switches" and "The carrier was read against the source, not the pins").

Per corner
----------

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - sideband gain, code 7
     - -9.79 dB
     - -11.04 dB
     - -9.66 dB
     - -9.49 dB
   * - power, code 7, LO running
     - 2.77 mW
     - 1.98 mW
     - 2.00 mW
     - 3.84 mW
   * - supply current, LO stopped (before the loop)
     - 708 µA
     - 355 µA
     - 261 µA
     - 1360 µA
   * - cg3, code 0 and code 7
     - -24.49, -9.83 dB
     - -24.75, -11.12 dB
     - -22.84, -9.71 dB
     - -23.75, -9.53 dB
   * - conduction, code 0 and code 7
     - 0.0045, 0.083
     - 0.0051, 0.080
     - 0.0055, 0.079
     - 0.0048, 0.085
   * - sensed conduction, code 0 and code 7
     - 0.0040, 0.083
     - 0.0039, 0.080
     - 0.0039, 0.081
     - 0.0040, 0.084
   * - model less transistors, worst code
     - -0.69 dB
     - -0.65 dB
     - -0.72 dB
     - -0.77 dB
   * - fLO + fBB and fLO - fBB, below the sideband
     - 24.5, 24.9 dB
     - 24.9, 25.2 dB
     - 24.6, 24.9 dB
     - 23.1, 23.5 dB
   * - output noise density, code 7
     - 3.26 nV/√Hz
     - 3.73 nV/√Hz
     - 2.86 nV/√Hz
     - 2.71 nV/√Hz

The power and gain come from the sideband bench, the cg3, conduction, model and noise figures
from the codes bench, all in the CI run. The current with the LO stopped comes from the standby
bench (``signoff sim signoff/upmix.toml standby``, a 300 ns transient of the whole circuit with
code 7 and the baseband at vcm), run outside CI on commit f388c4f, before the loop; it was not
rerun with angle_lock. The comparator of the
power-up bypass takes 42 to 73 µA of it. With the LO stopped the
self-biased input inverters and the chains behind them sit near their trip points and conduct,
and there is no power-down input, so the supply must be switched off to save that current.

Conduction loop
---------------

angle_lock locks the conduction of the switches. Six sense fingers on each switch gate, each
a 2 µm core switch finger, drain from vcm_s into one sense node, and two such fingers held on
drain into a node that an amplifier holds at the sense voltage, so both see the same drop (about
40 mV). The code selects one of eight sink legs of 2, 3, 5, 7, 12, 18, 28 and 45 units against
the 83 of the reference sink, so the loop holds the sensed conduction of the twelve fingers at
2/83/6 to 45/83/6 of a period, in steps of 1.56. The sense node integrates the sense current
less the sink on 0.7 pF for codes 0 to 3 and on 2.6 pF for codes 4 to 7, and a preamplifier and a
transconductor turn its distance from a drop reference into the trim currents of devices beside
every starving device of both lines. The code also selects a preset of the starving bias, on the
conducting side at every corner, and the transconductor's tail follows that preset. The sink
legs take the code through an RC delay of about 4 ns, so they switch when the preset has moved
the lines and a code step does not wind up the sense node.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - figure (lock bench, CI run)
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - code 0 locked from rest, LO arriving at 20 ns
     - 0.0045
     - 0.0051
     - 0.0055
     - 0.0048
   * - code 7 after a step from code 0
     - 0.083
     - 0.080
     - 0.079
     - 0.085
   * - time to 1 % after the step 0 to 7 (at most 80 ns)
     - 44.8 ns
     - 49.5 ns
     - 48.3 ns
     - 30.3 ns
   * - time to 1 % after the step 7 to 0 (at most 80 ns)
     - 66.1 ns
     - 65.7 ns
     - 64.5 ns
     - **still drifting 0.20 %**
   * - overshoot after the step 0 to 7 (at most 10 %)
     - 0.0 %
     - 0.0 %
     - 0.0 %
     - 8.4 %
   * - sense current at code 0 (at least 0.5 µA)
     - 1.14 µA
     - 1.11 µA
     - 0.81 µA
     - 1.99 µA
   * - lock after a 10 ns and a 100 ns ramp of the vdd pin (startup bench, budget 45 ns)
     - **102.4, 83.6 ns**
     - **not locked by 140 ns (both)**
     - **not locked by 140 ns, 90.1 ns**
     - **61.0, 49.7 ns**
   * - loop power from the vdd pin, worst hold (at most 0.6 mW)
     - 0.31 mW
     - 0.19 mW
     - 0.19 mW
     - 0.49 mW
   * - fLO tone on vtrimn, vtrimp and vbn, worst (at most 0.25 mV)
     - 0.014 mV
     - 0.058 mV
     - 0.052 mV
     - 0.070 mV

The loop locks every code at every corner, and a step up to code 7 settles within 50 ns with at
most 8.4 % overshoot. After a step down to code 0 the conduction locks within 66 ns at tt, ss_hot
and ss_cold. At ff_cold it is within 1 % about 45 ns after the step, but the halves of the last
eight periods of the 100 ns hold differ by 0.16 to 0.20 % against the 0.1 % drift limit, while
single periods of the 6 ps code-0 conduction scatter by about 0.3 %. The 2fLO tone on vbn (3.5 to 7.9 mV) moves both lines alike
and has no budget. The codes bench holds code 0 for 130 ns from the operating point and every
later code for 90 ns before its window. The rows that miss are listed in ``signoff/pending``, and
the notes "The conduction loop: what failed on the way to angle_lock" and "The conduction loop
after a code step" give the design steps.

Codes
-----

.. image:: codes.png

cg3 against code at every corner, transistors (circles) and model (crosses), and the effective
conduction of each code (``make plots`` from the CI run). The model solves the core as a
nonlinear periodic circuit from the gate waveforms of the codes transient and from device
tables, gate charge and output capacitance taken at the same corner, and reads 0.0 to 0.7 dB
below the transistors at every code and corner. The record "cg3 and the sideband gain against
code" (``make records``) lists every point.

Output spectrum
---------------

.. image:: sideband_spectrum.png

Differential output at the PA input for a 200 mV peak 10 MHz baseband at code 7, tt (sideband
bench, CI run).

Products for the PA matching
----------------------------

The PA-input match must take the products that the mixer leaves near its band. With a baseband
tone they sit at k·fLO ± fBB.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - product
     - level below the 2.41 GHz sideband
     - source
   * - fLO ± fBB (0.79, 0.81 GHz)
     - 23.1 to 25.2 dB over the corners, code 7
     - transistors, sideband bench, CI run; the model gives 24.7 dB at tt
   * - 2fLO ± fBB (1.59, 1.61 GHz)
     - 38.9 dB or more for 20 mismatch samples at tt (2fLO of a 200 mV DC input)
     - transistors, balance bench, CI run
   * - 5fLO ± fBB (3.99, 4.01 GHz)
     - 17 to 23 dB over the codes and corners
     - model, record "Products at the PA input"

The 5fLO products are the largest out of band, because the ideal switching function has a fifth
harmonic of the same order as its third and the tank rejects 4 GHz only by its own selectivity.

Noise
-----

The output noise density near 2.41 GHz is an estimate. ngspice has no periodic noise analysis,
so the codes bench runs .noise on the extracted core with pulse A held on and with both pulses
held off, each with the PA-input tank and the 50 Ω baseband sources, and weights the two noise
powers by the best code's conduction (the switches conduct for 2·D of a period). It reads
2.7 to 3.7 nV/√Hz differential over the corners, most of it from the tank's 969 Ω.

Supply ripple
-------------

A 10 mV peak (20 mV peak to peak), 35 MHz tone on vdd gives a spur of -31.3 dBc at ss_cold and lower elsewhere (ripple
bench, CI run, measured from 150 ns on, once vdd_f has settled and the loop has locked). The spur
is a small-signal product and grows with the ripple's amplitude: 10 mV rms (14.1 mV peak) would
raise it by about 3 dB, to about -28.3 dBc at ss_cold, which misses -30 dBc (scaled from the CI
run's figure, not simulated). The vdd_f filter is a single pole near 7.5 MHz, so slower ripple passes. The
model's record "Ripple spur against frequency" (``make records``, table and plot) moves the
pulse edges as they moved in the CI run's ripple waveforms and refers them to other frequencies
through that pole. It puts a 10 mV peak tone at 1 MHz at -17.7 to -29.7 dBc over the corners, and with
both edges moving it reads from 0.6 dB below to 0.2 dB above the transistors at 35 MHz, so the
low-frequency figures can be up to about 0.6 dB optimistic. Allowing for that, vdd should carry less than about 2 mV peak of ripple below 10 MHz
for -30 dBc at ss_cold.

Power-up
--------

.. image:: startup.png

vdd_f and the vdd pin for a 10 ns and a 100 ns ramp of the pin at every corner (startup bench,
CI run, ``make plots``). The filter resistor alone would leave vdd_f up to 0.25 V behind a
100 ns ramp and take about 50 ns to close the gap, so an 800 µm PMOS bypasses it at power-up.
The bypass follows the filter's state: a comparator with hysteresis turns it on when the drop
from vdd to vdd_f exceeds 85 to 116 mV (about 8 % of vdd) and off when it falls below 51 to
74 mV (about 5 %), both above the 31 to 40 mV that the chain's current puts across the filter
(thresholds from a DC sweep and the block's current from an operating point of the
powerup_bypass schematic alone, scratch runs on the circuit of commit f388c4f, note "The
power-up bypass fired only on a fast ramp").
In operation its gate sits at vdd (ripple bench, CI run: at most 0.16 mV below the pin with
10 mV peak of ripple). The block draws 42 to 73 µA over the corners.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - LO settled within 0.25 % of its duty, after the ramp's end
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - 10 ns ramp (startup bench, CI run)
     - 17.6 ns
     - 23.9 ns
     - 22.7 ns
     - 13.8 ns
   * - 100 ns ramp (startup bench, CI run)
     - 12.6 ns
     - 10.1 ns
     - 10.2 ns
     - 12.6 ns
   * - 1 µs ramp (outside CI, scratch copy of the deck, before the loop)
     - at the ramp's end
     -
     - 1.4 ns
     -
   * - after a drop of the pin to 0.6 V and back within 50 ns (outside CI, before the loop)
     - 15.1 ns
     -
     - 17.7 ns
     -

The supply must deliver the bypass's charging current: up to about 160 mA at tt and 230 mA at
ff_cold during a 10 ns ramp, and 20 to 66 mA during a 100 ns ramp (filter-only scratch deck),
against 69 mA through the filter resistor alone. The note "Start-up through the vdd_f filter"
gives the runs outside CI, and the note "The power-up bypass fired only on a fast ramp" the
design.

Layout
------

.. image:: mixer_core_layout.png

mixer_core is drawn by ``layout/mixer_core.tcl`` and takes 40.0 µm by 43.0 µm (1718.7 µm²). Each
switch is 16 fingers of 2 µm in a common-centroid row, and the twelve sense fingers, copies of a
switch finger, sit on the axis between out_p and out_n like the NAND2s. It passes DRC and LVS in
the CI run (``signoff run signoff/mixer_core.toml``), its switch gates fall in 24.3 ps at tt and
34.3 ps at ss_cold (at most 35 ps), both coupling terms of the crossed A/B wiring read 0 fF, and
the sense nodes couple 0 fF to out_p and out_n. The other blocks are not drawn.

Open items
----------

``signoff/pending`` holds every figure not met and every part not built: the LO duty at the sf and fs crossings (49.06 %
and 50.86 % against 50 ± 0.25 %), the loop's lock time after a step down at ff_cold, the loop's
lock after the supply ramp, the twin sense fingers of the plan (not built), the block runs that
should feed the model (not built; it takes its gate waveforms from the codes transient), the loop at the ff,
1.08 V, 85 °C crossing and its bias ripple at sf and fs (run for the circuit with 4 µm switch
fingers), the CI time, and the ripple path's sensitivity of 0.33 ps/mV at ss_cold against its
0.19 ps/mV budget.
