# upmix

upmix is the transmit upconversion mixer of a 2.4 GHz low-power radio in IHP SG13G2. It is a
differential passive harmonic mixer built from sg13_lv inverters. A 10 MHz baseband is put on
the third harmonic of an 800 MHz LO, so the wanted sideband lands at 2.41 GHz, at the input of
a PA driver. A 3-bit code sets the conduction angle of the switches and so the output power.

The idea comes from the inverter mixer of the thesis "Synthesis and design of CMOS mixers with
carrier feed-through cancellation and output power modulation for wireless communication
systems" (A. I. Bautista Castillo, chapter 3): the baseband feeds the sources of an inverter's
PMOS, and the LO switches the inverter. We switch each output with two narrow pulses per LO
period instead of one. Pulse A starts on the rising LO edge and connects out_p to bb_p and out_n
to bb_n. Pulse B starts on the falling edge and crosses them. The differential output is then
the baseband times s(t) = pA - pB, which has no even LO harmonics, and its third harmonic is
twice that of a single pulse train. Between pulses, weak series NMOS feet hold the outputs, so
the tank is not shorted.

## Block diagram

```
            vdd ─┬─[rppd 17.4 Ω]───┬── vdd_f (MOS decoupling 1.2 nF) ── supply of every block
                 └─[powerup_bypass]┘   (800 µm PMOS, on while the drop exceeds 8 % of vdd, off below 5 %)
                                   │
 lo_in ─► lo_input ─lo─► angle_gen ─lo_t, lo_c, lo_tdn, lo_cdn─► driver ─t, c, tdn, cdn─► mixer_core ─► out_p, out_n ─► PA input
 (800 MHz  (Cc, self-biased  (splitter, two leads,         (four identical      (two NAND2 narrowers,   (8 nH, 250 fF + trim,
  sine)     inverter, 2nd     two starved lines            chains of two        4 PMOS switches,        969 Ω, Q = 8)
            inverter)         with trim devices)            inverters)           8 NMOS feet, 12 sense
                                 ▲                                               fingers; drawn)
                                 │ vbn (preset), vtrimn, vtrimp                    │ sense, vcm_s
                                 └──────────────── angle_lock ◄────────────────────┘
                                                       ▲  ▲
                                     code2..0 (3 bits) ┘  └ bb_p, bb_n (vcm ± 100 mV, 10 MHz, 50 Ω)
```

The pulses are cut at the switch gates. ga_n = nand(t, tdn) is low from the rising edge of t
until tdn, the inverted and delayed copy of t, falls, and gb_n = nand(c, cdn) does the same half
a period later from the complement. Everything ahead of the core carries 50 % squares. Each pulse
width is the rising-input delay of one delay line less its lead, so the splitter's skew moves only
the A/B offset.

The conduction of the switches is locked, not set. Six sense fingers on each switch gate, each
a copy of a 2 µm core switch finger, drain from vcm_s (the baseband common mode) into one sense
node, and two such fingers held on drain into a second node that an amplifier holds at the sense
voltage. The code selects one of eight sink legs, 2 to 45 units of a mirror of the reference
current against its 83, so the loop holds the sensed conduction of the twelve fingers at 0.004
to 0.090 of a period in steps of 1.56. The sense node integrates the sense current less the sink,
and a preamplifier and a transconductor turn its distance from a drop reference into the trim
currents of small devices beside every starving device of both lines. The code also selects a
preset of the common starving bias, so the trim only covers the corners. The sink legs follow the
code about 4 ns late, once the preset has moved the lines, so a code step does not wind up the
integrator, and the integrator is 0.7 pF for codes 0 to 3 and 2.6 pF for codes 4 to 7, whose
loop gain is about three times higher. Clamps hold the sense node near the drop reference with
the LO at rest and keep it from rising to vcm_s.

| block | source | contents |
|---|---|---|
| lo_input | xschem/lo_input.sch, lo_input_core.sch | MIM coupling capacitor, inverter self-biased by an rppd feedback resistor, second inverter of the same P/N ratio |
| angle_gen | xschem/angle_gen.sch | splitter (inverter, transmission gate, inverter against three inverters), a two-inverter lead and a three-stage delay line per phase (NMOS-starved, PMOS-starved, NMOS-starved, all on the common bias vbn), a trim device beside each starving device |
| angle_lock | xschem/angle_lock.sch | the conduction loop: vcm_s from the baseband pins (2 x 300 Ω, 20 pF), the reference fingers and their sink, the amplifier that holds ref at the sense voltage, the code delay, 3-to-8 decoder and sink legs, the sense integrator (0.7 pF, 2.6 pF for codes 4 to 7), rest and overrange clamps, preamplifier and transconductor into the trim diodes, and the rppd preset bank of vbn |
| driver | xschem/driver.sch | four identical chains of two inverters, 4u/2u then 16u/8u |
| mixer_core | xschem/mixer_core.sch, layout/mixer_core.tcl | two NAND2 narrowers (48u stacked NMOS, 24u PMOS), four 32 µm PMOS switches of 16 fingers of 2 µm, eight 2 µm by 1 µm NMOS feet in two stacks per output, one in each order, six 2 µm sense fingers on each switch gate; drawn and extracted |
| powerup_bypass | xschem/powerup_bypass.sch | 800 µm PMOS across the filter resistor, switched by a comparator with hysteresis on the drop from vdd to vdd_f (two rppd dividers, NMOS pair, two inverters) |
| upmix | spice/upmix.spice | top level, vdd_f filter and its bypass, estimated loads of the routing that is not drawn |

## Ports

| port | direction | description |
|---|---|---|
| lo_in | input | 800 MHz sine, AC coupled on chip |
| bb_p, bb_n | input | baseband, vcm ± 100 mV at 10 MHz, from 50 Ω each; 600 Ω of rppd between them for vcm_s |
| code2, code1, code0 | input | conduction-angle code, static vdd/vss levels, selects the locked conduction; code 7 is the best code |
| out_p, out_n | output | differential RF output to the PA-driver input |
| vdd, vss | supply | 1.08 to 1.32 V, ground |

Inside, lo runs from lo_input to angle_gen, lo_t, lo_c, lo_tdn and lo_cdn from angle_gen to the
driver, and t, c, tdn and cdn from the driver to the core. angle_lock takes sense (sense_a and
sense_b of the core) and drives vcm_s back to the sense fingers, and vbn, vtrimn and vtrimp to
angle_gen.

## Results

The figures below come from `signoff run signoff/upmix.toml` in a clean clone, the run that CI
makes (`.ci/run` with an empty HOME and the machine's usual PATH, 24 December 2026, commit
97a2ccf). powerup_bypass, lo_input, angle_gen, angle_lock
and the driver are simulated from their schematics (xschem leaves netlisted by `make`, kit
models, estimated loads for the routing that is not drawn). mixer_core is the extracted layout
(capacitance only), so every figure marked "ext" holds the drawn core with its sense fingers.
The balance rows are the worst of 20 fixed-seed mismatch samples at tt; angle_lock's devices
stand ahead of the blocks in the netlist, so every change to it draws the samples afresh.

| figure (bench) | specification | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| conversion gain, 2.41 GHz sideband (sideband.cg_db), ext | at least -18 dB | -9.79 dB | -11.04 dB | -9.66 dB | -9.49 dB |
| power, vdd and baseband pins (sideband.power_mw), ext | at most 5 mW at tt | 2.77 mW | 1.98 mW | 2.00 mW | 3.84 mW |
| third-harmonic gain span, code 7 over code 0 (codes.cg3_span_db), ext | at least 12 dB | 14.66 dB | 13.64 dB | 13.13 dB | 14.22 dB |
| smallest cg3 step between codes (codes.cg3_step_min_db), ext | at least 0 dB | 1.31 dB | 0.71 dB | 1.39 dB | 1.27 dB |
| locked conduction of code 0 and code 7 (codes.duty_0, duty_best), ext | best code at most 1/6 | 0.0045, 0.083 | 0.0051, 0.080 | 0.0055, 0.079 | 0.0048, 0.085 |
| bench over sensed conduction at code 0 and 7 (codes.sensed_ratio), ext | budget ±10 % over the corners | 0.87, 1.01 | 0.77, 1.00 | **0.71**, 1.02 | 0.84, 0.99 |
| carrier at 3fLO against the sideband on the pins, worst sample (balance.carrier_dbc), ext | at most -30 dBc | -32.5 dBc | | | |
| 2fLO over 3fLO, worst sample (balance.lo2_db), ext | at most -35 dB | -38.9 dB | | | |
| ripple spur at 2.41 GHz ± 35 MHz, 10 mV peak (20 mV peak to peak) at 35 MHz on vdd, settled supply (ripple.spur_dbc), ext | at most -30 dBc | -38.6 dBc | -33.0 dBc | -31.3 dBc | -43.2 dBc |
| LO path delay change at the vdd pin (ripple.path_ps_per_mv), ext | budget 0.19 ps/mV | 0.132 | **0.262** | **0.335** | 0.077 |
| start-up from a ramp on the vdd pin through the filter, worse of 10 ns and 100 ns (startup.startup_ns), ext | at most 50 ns | 17.6 ns | 23.9 ns | 22.7 ns | 13.8 ns |
| loop lock after the 10 ns and the 100 ns ramp (startup.lock_10_ns, lock_100_ns), ext | budget 45 ns | **102.4, 83.6 ns** | **not locked by 140 ns, not locked by 140 ns** | **not locked by 140 ns, 90.1 ns** | **61.0, 49.7 ns** |
| code 0 locked from rest, code 7 after a step (lock.conduction_0, conduction_7), ext | 0.004 to 0.0065, 0.075 to 0.095 | 0.0045, 0.083 | 0.0051, 0.080 | 0.0055, 0.079 | 0.0048, 0.085 |
| lock time after a step 0 to 7 and 7 to 0 (lock.lock_time_ns_step07, step70), ext | at most 80 ns | 44.8 ns, 66.1 ns | 49.5 ns, 65.7 ns | 48.3 ns, 64.5 ns | 30.3 ns, **still drifting** |
| overshoot after the step 0 to 7 (lock.overshoot_pct_step07), ext | at most 10 % | 0.0 % | 0.0 % | 0.0 % | 8.4 % |
| sense current at code 0 (lock.sense_current_ua_0), ext | budget at least 0.5 µA | 1.14 µA | 1.11 µA | 0.81 µA | 1.99 µA |
| loop power, worst hold (lock.loop_power_mw), ext | at most 0.6 mW | 0.31 mW | 0.19 mW | 0.19 mW | 0.49 mW |
| fLO tone on vtrimn, vtrimp and vbn, worst (lock.trim_ripple_mv), ext | at most 0.25 mV | 0.014 mV | 0.058 mV | 0.052 mV | 0.070 mV |
| settled LO duty (startup.settled_duty_pct), ext | budget 50 ± 0.25 % | 49.89 % | 50.11 % | 50.17 % | 49.79 % |
| lo_input loop phase margin (loop.phase_margin_deg) | at least 60° | 83.9° | 83.9° | 81.3° | 83.6° |
| model against transistors, largest over the codes (codes.model_error_db), model and ext | at most 1 dB | 0.69 dB | 0.65 dB | 0.72 dB | 0.77 dB |

Bold figures miss their row or budget. The lock rows (lock_code0, lock_code7, lock_time_up,
lock_time_down, lock_overshoot, loop_power, trim_ripple, and the tt rows lock_code0_tt and lock_code7_tt that the planted
faults aim at) are the loop's own, in `signoff/upmix.toml`, and are not part of the locked
specification; the locked row loop_stability holds the same overshoot figure. The drawn core
alone (`signoff run signoff/mixer_core.toml`, same CI run) passes DRC and LVS with its twelve
sense fingers, its switch gates fall in 24.3 ps at tt, 34.3 ps at ss_cold and 17.2 ps at
ff_cold (core_edges, at most 35 ps), both coupling terms read 0 fF (at most 0.3 fF), the sense
nodes couple 0 fF to out_p and out_n, and it takes 40.0 µm by 43.0 µm (1719 µm²).

The span holds at every corner, because the conduction is locked, not set. The loop locks code 0
at 0.0045 to 0.0055 of a period and code 7 at 0.079 to 0.085, and every step between codes is at
least 0.71 dB. With the sink legs delayed, the faster trim path and the integrator sized per code,
the step from code 0 to code 7 locks in 30 to 50 ns with at most 8.4 % overshoot, and the step
back locks in 64 to 66 ns at tt, ss_hot and ss_cold. At ff_cold the step back is within 1 % about
45 ns after the step, but the halves of the last eight periods differ by 0.16 to 0.20 %, against
the 0.1 % drift limit, while single periods scatter by about 0.3 %, so lock_time_down stays open.
The start-up through the filter settles the LO in 13.8 to 23.9 ns, but the loop takes 50 to over
140 ns after the ramp, because the lines conduct 0.3 of a period before the trim acts. The 2fLO
row is met on this draw of the 20 mismatch samples (-38.9 dB worst, A/B offset -8.5 to 15.7 ps,
width difference -15.9 to 17.5 ps). The carrier reads -32.5 dBc worst and -44.9 dBc in the
median against the sideband that the documented baseband gives on the pins (note "The carrier
was read against the source, not the pins"), since the switches were split into 16 fingers of
2 µm. The loop draws 0.19 to 0.49 mW and puts at most 0.07 mV at fLO on its bias nodes; the 2fLO
tone on vbn is 3.5 to 7.9 mV and moves both lines alike. The notes "The conduction loop: what
failed on the way to angle_lock" and "The conduction loop after a code step" give the design
steps that failed, and `signoff/pending` lists every open item with its figure. The LO duty at
the sf and fs crossings (49.06 % and 50.86 %) stays open after three attempts (note "LO duty
follows the MOS skew"). The codes, startup and lock benches ran once at the five crossings for
the locked circuit with 4 µm switch fingers (note "Crossings"), and were not rerun for the 2 µm
fingers: four crossings held the span (12.4 to 15.0 dB), but at ff with 1.08 V and 85 °C the
sense fingers read only 0.14 of the switches' conduction and code 0 locked at 0.032 of a period,
as the loop before did there too; both are listed in `signoff/pending`.

Reported, not bound (same run): the lower sideband at 2.39 GHz is -9.81 dB at tt, the fLO ± fBB
products sit 23.1 to 25.2 dB below the sideband, and the carrier of the sine run reads -42.1 to
-58.9 dBc. The carrier stretch goal of -40 dBc is missed (-32.5 dBc worst sample).

The model reads 0.0 to 0.7 dB below the transistors at every code and corner. It solves the
core as a nonlinear periodic circuit from the gate waveforms of the codes transient and from
device tables, gate charge and output capacitance that the codes bench takes at the same corner
(note "A linear switch model reads 1.5 dB low"). The gate waveforms still come from the codes
transient itself: the block runs that should feed the model are not built, and `signoff/pending`
lists them (model_block_runs). The datasheet (doc/datasheet.rst)
gives every row with its source and run, and `make records` writes the model's longer records
from the run folder into doc/records.

![Output spectrum](doc/sideband_spectrum.png)

![Codes](doc/codes.png)

![Start-up](doc/startup.png)

The three plots are made by `make plots` (`python3 -m upmix.plots build/signoff/upmix/spec doc`)
from the same CI run. The codes plot shows the model's cg3 beside the transistors'.

The power-up bypass (leaf powerup_bypass) puts an 800 µm PMOS across the filter resistor while
the drop across the filter exceeds about 8 % of vdd and opens it once the drop falls below about
5 % (note "The power-up bypass fired only on a fast ramp"), and the ripple bench prints the
bypass gate's drop below the pin, at most 0.16 mV with 10 mV peak of ripple.

The core sweep (record "cg3 against conduction, mixer_core alone") steps the overlap of the
extracted core alone and gives cg3 against conduction at the four corners, from which the
loop's targets were read. cg3 reaches -24 dB at 0.0062 to 0.0072 of a period and reads -25.0 to
-26.0 dB at 0.005. A code is dead, and the codes bench takes no span or step from it, when its
cg3 is below -40 dB. That floor is 13.8 dB above the largest cg3 that switches which never turn
on give (ss_hot), and it is met at 0.00016 to 0.00040 of a period. The sweep was run before the
sense fingers were added to the core and before the switches were split into 2 µm fingers.

## Running it

The project needs the IHP SG13G2 PDK under `PDK_ROOT`, ngspice, xschem, Magic, netgen, GNU make,
Python 3 with its venv module, and `signoff`, the sign-off command installed on the machine. `signoff` runs every bench at every corner and holds each figure to the
specification's limits. Only a last line of `SIGNOFF PASS` means signed off. `SIGNOFF OPEN`
means that everything that failed is listed in `signoff/pending`.

On a fresh machine:

```
make setup sideband     # the main job: the sideband bench at tt, with gain, power and products
make setup check        # the tests: netlists, pytest, then signoff run on signoff/upmix.toml
```

`make setup` checks that the tools and the PDK are there and creates a Python virtual
environment, `.venv` in the checkout, with the packages of `requirements.txt` (numpy, scipy,
matplotlib, pytest). It installs nothing outside the checkout, so it works on a system Python
that refuses pip installs. Every Python step runs from `.venv`: the Makefile puts `.venv/bin`
first on the PATH that it hands to `signoff`, so the posts and the codes command bench, which
signoff starts as `python3`, use it too. The layout picture uses `$PYTHON_EXE` (a Python with
the klayout module) where it is set. `make distclean` removes `.venv` with `build`.

`make check` is what CI runs (`.ci/run`, which first installs make and python3-venv with apt if
they are missing). It prints the open items of `signoff/pending` before the sign-off. While
working, one bench at one corner is run with `signoff sim signoff/upmix.toml BENCH --corner tt`,
with `.venv/bin` first on PATH (`. .venv/bin/activate`).

## Benches

| bench | circuit and stimulus | figures |
|---|---|---|
| sideband | whole circuit, sine baseband, code 7, 250 ns | cg_db, power_mw, carrier and fLO±fBB products (reported) |
| codes (command: `python3 -m upmix.codes`) | whole circuit, 200 mV DC baseband, code 0 held from the operating point to 130 ns, then each code 90 ns, measured over the last 10 ns of each hold; core loads, device tables and .noise of the extracted core; the Fourier model | cg3, conduction (duty), sensed conduction and their ratio, and A/B widths per code, cg3_step_min_db, cg3_span_db, duty_best, model_cg3_db and model_error_db per code, noise_nv_rthz |
| balance | whole circuit, baseband at vcm then 200 mV DC, code 7, 20 mismatch samples at tt | carrier_dbc, lo2_db, LO duty, A/B offset, width difference |
| ripple | sideband run with 10 mV peak (20 mV peak to peak) at 35 MHz on vdd, 350 ns, measured from 150 ns on | spur_dbc, path_ps_per_mv, both spur bins and bypass_gate_mv, the largest drop of the bypass gate below the vdd pin (reported) |
| startup | whole circuit, vdd pin ramped from 0 in 10 ns (run to 150 ns) and then in 100 ns (run to 240 ns), through the filter, LO from t = 0, baseband at vcm, code 7 | startup_ns (the worse ramp), startup and settled LO duty per ramp, the bypass's on time and release, the loop's lock time per ramp once it has locked within the run |
| lock | whole circuit, LO arriving 20 ns after the operating point at code 0, a step to code 7 at 130 ns and back to code 0 at 220 ns, 320 ns | conduction per LO period, final conduction, lock time to 1 % and overshoot per hold, sensed conduction and its ratio, sense current and swing, vtrimn |
| loop | lo_input loop opened at the feedback resistor (Tian probe), .ac | phase_margin_deg |
| standby | whole circuit with the LO stopped, code 7, 300 ns transient | standby_ua (no row; run with `signoff sim`) |
| angle_gen_widths | angle_gen with the driver's first inverters as load and angle_lock held at rest, so each code runs at its preset alone, code 0 to 7 | overlap widths, A/B offset and code settling per code at the presets (no row; run with `signoff sim`) |
| core_sweep (`make -j3 core_sweep`) | extracted core alone, inputs through kit inverters, the t/tdn overlap stepped from 0 to 230 ps in one run | conduction and cg3 per step, the residue of switches that never turn on, the conduction at -24 dB and cg3 at 0.005 and 0.10 (no row; writes doc/records/core_sweep.md) |
| core_edges (signoff/mixer_core.toml) | extracted core alone, inputs through kit inverters | gate_fall_ps |
| coupling (signoff/mixer_core.toml) | capacitors of the extracted core | gate_coupling_ff, input_coupling_ff |

Tones are measured by `upmix/tones.py`, a coherent single-bin DFT on the non-uniform ngspice
time grid. The bench figures are computed by `upmix/measure.py` and `upmix/settle.py`. The
effective conduction of a code is the switch conductance integrated over the window divided by
its full-on value, with the conductance table taken from replica switches in the same deck
(source at vcm and at vcm ± 100 mV). The balance bench refers the carrier to the sideband that
the documented baseband gives, cg3 times the differential peak on the pins, which the 600 Ω
of rppd and the switches load from the source's 200 mV to about 166 mV.

## Layout

mixer_core is drawn by `layout/mixer_core.tcl`, a Magic script that places the kit's device
generators and straight wires (`make layout` writes build/mixer_core.gds). The core is mirror
symmetric about the axis between out_p and out_n. Each NAND2 sits on that axis and is symmetric
about it, and NAND B is the vertical mirror of NAND A, so ga_n and gb_n each couple alike to both
outputs. The six sense fingers of each gate sit on the axis too, between the switch row and
their NAND2 (A) or between the feet and theirs (B), drawn like the switch fingers with a dummy at
each end, with sense_a, sense_b and vcm_s routed away from the outputs. The switch fingers and the feet are interleaved in common-centroid rows with dummies at
both ends. `signoff/mixer_core.toml` holds DRC, LVS and the core's own rows; every bench of
`signoff/upmix.toml` simulates the extracted core. The note "Drawing mixer_core" gives the
details. The picture is made by `make picture` (layout/render.py).

![mixer_core layout](doc/mixer_core_layout.png)

## Run cost

CI does not fit in 30 minutes on 8 cores, and `signoff/pending` lists it (ci_time). The
clean-clone run of commit 97a2ccf (`.ci/run` with an empty HOME and the machine's usual PATH)
was green in 3843 s: 3145 s on the spec check of the whole circuit and 575 s on the two planted
circuit faults, with SIGNOFF PASS for mixer_core (layout fault caught) and SIGNOFF OPEN for
upmix, lock_time_down open. The run of commit 42e7e7e, with 4 µm switch fingers, took 3314 s,
the run of commit f9a4fc8, the first loop, 3233 s, and the run of commit f388c4f, before the
loop, 1695 s.

The loop costs time twice. angle_lock's 130 devices slow every whole-circuit transient by about
half again, and the codes bench holds each code for the loop (760 ns, about 1450 s a corner
with 8 runs sharing the cores, against about 270 s before the loop). A balance sample now takes
325 to 350 s and a lock bench about 575 s a corner with the cores shared, somewhat more than
with eight switch fingers, since the extracted core carries 38 more devices (174). The holds could be
shorter, since every step locks within 70 ns, but the step down at ff_cold does not pass the
drift test. `make records` takes about 15 s. The core sweep is not part of CI: its 137 steps
take 25 to 30 minutes of one core a corner.

## Documents

- doc/datasheet.rst: the datasheet, every figure with its source and run.
- doc/design_review.rst: the review findings and the runs that cover them.
- doc/records/: the model's records, written by `make records`, and the core sweep, written by
  `make core_sweep` (generated, with their source named).
- doc/notes/: one note per design failure, with its cause and fix.
- signoff/pending: every figure not met yet and every part not built yet.
