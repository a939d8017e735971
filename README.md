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
            vdd ──[rppd 29.5 Ω]──┬── vdd_f (MOS decoupling 1.2 nF) ── supply of every block
                                 │
 lo_in ─► lo_input ─lo─► angle_gen ─lo_t, lo_c, lo_tdn, lo_cdn─► driver ─t, c, tdn, cdn─► mixer_core ─► out_p, out_n ─► PA input
 (800 MHz  (Cc, self-biased  (splitter, two leads,         (four identical      (two NAND2 narrowers,   (8 nH, 250 fF + trim,
  sine)     inverter, 2nd     two starved lines,            chains of two        4 PMOS switches,        969 Ω, Q = 8)
            inverter)         code bias)                    inverters)           8 NMOS feet; drawn)
                                 ▲                                                   ▲
                          code2..0 (3 bits)                              bb_p, bb_n (vcm ± 100 mV, 10 MHz, 50 Ω)
```

The pulses are cut at the switch gates. ga_n = nand(t, tdn) is low from the rising edge of t
until tdn, the inverted and delayed copy of t, falls, and gb_n = nand(c, cdn) does the same half
a period later from the complement. Everything ahead of the core carries 50 % squares. Each pulse
width is the rising-input delay of one delay line less its lead, so the splitter's skew moves only
the A/B offset.

| block | source | contents |
|---|---|---|
| lo_input | xschem/lo_input.sch, lo_input_core.sch | MIM coupling capacitor, inverter self-biased by an rppd feedback resistor, second inverter of the same P/N ratio |
| angle_gen | xschem/angle_gen.sch | splitter (inverter, transmission gate, inverter against three inverters), a two-inverter lead and a three-stage delay line per phase (NMOS-starved, PMOS-starved, and a last stage starved near threshold from vbx), the 3-bit diode bank that sets the starving current |
| driver | xschem/driver.sch | four identical chains of two inverters, 4u/2u then 16u/8u |
| mixer_core | xschem/mixer_core.sch, layout/mixer_core.tcl | two NAND2 narrowers (48u stacked NMOS, 24u PMOS), four 32 µm PMOS switches, eight 2 µm by 1 µm NMOS feet in two stacks per output, one in each order; drawn and extracted |
| upmix | spice/upmix.spice | top level, vdd_f filter, estimated loads of the routing that is not drawn |

## Ports

| port | direction | description |
|---|---|---|
| lo_in | input | 800 MHz sine, AC coupled on chip |
| bb_p, bb_n | input | baseband, vcm ± 100 mV at 10 MHz, from 50 Ω each |
| code2, code1, code0 | input | conduction-angle code, static vdd/vss levels, code 7 is the best code |
| out_p, out_n | output | differential RF output to the PA-driver input |
| vdd, vss | supply | 1.08 to 1.32 V, ground |

Inside, lo runs from lo_input to angle_gen, lo_t, lo_c, lo_tdn and lo_cdn from angle_gen to the
driver, and t, c, tdn and cdn from the driver to the core.

## Results

All figures below are schematic simulations (xschem leaves netlisted by `make`, kit models,
estimated wire loads) from `signoff run signoff/upmix.toml`, the run that CI makes. The
balance rows are the worst of 20 fixed-seed mismatch samples at tt. Nothing is extracted yet.

| figure (bench) | specification | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| conversion gain, 2.41 GHz sideband (sideband.cg_db) | at least -18 dB | -10.2 dB | -10.7 dB | -10.6 dB | -10.0 dB |
| power, vdd and baseband pins (sideband.power_mw) | at most 5 mW at tt | 1.24 mW | 0.90 mW | 0.90 mW | 1.81 mW |
| third-harmonic gain span, code 7 over code 0 (codes.cg3_span_db) | at least 12 dB | 12.8 dB | no value (codes 0, 1 dead) | no value (codes 0, 1 dead) | 3.6 dB |
| smallest cg3 step between codes (codes.cg3_step_min_db) | at least 0 dB | 0.24 dB | no value | no value | 0.25 dB |
| best-code effective duty (codes.duty_best) | at most 1/6 at ss | 0.120 | 0.157 | 0.168 | 0.092 |
| carrier at 3fLO, worst sample (balance.carrier_dbc) | at most -30 dBc | -32.5 dBc | | | |
| 2fLO over 3fLO, worst sample (balance.lo2_db) | at most -35 dB | -31.1 dB | | | |
| ripple spur at 2.41 GHz ± 35 MHz (ripple.spur_dbc) | at most -30 dBc | -39.7 dBc | -33.8 dBc | -31.2 dBc | -44.9 dBc |
| LO path delay change at the vdd pin (ripple.path_ps_per_mv) | budget 0.25 ps/mV | 0.085 | 0.163 | 0.202 | 0.051 |
| start-up after the supply ramp (startup.startup_ns) | at most 50 ns | 8.8 ns | 11.4 ns | 11.4 ns | 6.3 ns |
| lo_input loop phase margin (loop.phase_margin_deg) | at least 60° | 79.1° | 79.9° | 79.4° | 79.3° |
| model against transistors (codes.model_error_db) | at most 1 dB | model not built yet | | | |

Reported, not bound (sideband bench, tt): the lower sideband at 2.39 GHz is -10.2 dB, as a
double-sideband mixer gives, and the fLO ± fBB products sit 24 dB below the sideband. The carrier
stretch goal of -40 dBc is missed (-32.5 dBc worst sample).

![Output spectrum](doc/sideband_spectrum.png)

![Codes](doc/codes.png)

The two plots are made by `python3 -m upmix.plots build/signoff/upmix/spec doc` from the same
CI run. The skirt around the two sidebands comes from vdd_f still settling inside the window
(see the note "vdd_f settling inside the measurement windows"), and it also sets the reported 2.40 GHz product of the sine
run (-42.6 dBc at tt).

The open rows, with their reasons, are in `signoff/pending`. In short: the driver chain does not
pass pulses narrower than about 100 ps, so codes 0 and 1 do not reach the switches at the slow
corners, the code span is small at ff_cold and the best-code duty sits just above one-sixth at
ss_cold. The A/B width difference under mismatch is too large for the 2fLO row. The Fourier
model, the mixer_core layout and the planted faults are not built yet.

## Running it

The project needs the IHP SG13G2 PDK under `PDK_ROOT`, ngspice, xschem, GNU make, Python 3 with
the packages of `requirements.txt`, and `signoff`, the sign-off command installed on the
machine. `signoff` runs every bench at every corner and holds each figure to the
specification's limits. Only a last line of `SIGNOFF PASS` means signed off. `SIGNOFF OPEN`
means that everything that failed is listed in `signoff/pending`.

On a fresh machine:

```
make setup sideband     # the main job: the sideband bench at tt, with gain, power and products
make setup check        # the tests: netlists, pytest, then signoff run on signoff/upmix.toml
```

`make check` is what CI runs (`.ci/run`). It prints the open items of `signoff/pending` before
the sign-off. While working, one bench at one corner is run with
`signoff sim signoff/upmix.toml BENCH --corner tt`.

## Benches

| bench | circuit and stimulus | figures |
|---|---|---|
| sideband | whole circuit, sine baseband, code 7, 250 ns | cg_db, power_mw, carrier and fLO±fBB products (reported) |
| codes | whole circuit, 200 mV DC baseband, code 0 to 7 in one run | cg3 and effective conduction per code, cg3_step_min_db, cg3_span_db, duty_best |
| balance | whole circuit, baseband at vcm then 200 mV DC, code 7, 20 mismatch samples at tt | carrier_dbc, lo2_db, LO duty, A/B offset, width difference |
| ripple | sideband run with 10 mV at 35 MHz on vdd | spur_dbc, path_ps_per_mv |
| startup | lo_input with its load, supply ramped from 0 in 10 ns | startup_ns |
| loop | lo_input loop opened at the feedback resistor (Tian probe), .ac | phase_margin_deg |
| angle_gen_widths | angle_gen with the driver's first inverters as load, code 0 to 7 | pulse widths and A/B offset per code (a block bench for `signoff sim`; no row uses it, so `signoff run` skips it) |

Tones are measured by `upmix/tones.py`, a coherent single-bin DFT on the non-uniform ngspice
time grid. The bench figures are computed by `upmix/measure.py` and `upmix/settle.py`. The
effective conduction of a code is the switch conductance integrated over the window divided by
its full-on value, with the conductance table taken from replica switches in the same deck
(source at vcm and at vcm ± 100 mV).

## Run cost

CPU time of each bench at tt, measured with `/usr/bin/time` around
`signoff sim signoff/upmix.toml BENCH --corner tt` (user plus system time of signoff, ngspice
and the post script, on this 8-core machine):

| bench | simulated | CPU time at tt |
|---|---|---|
| sideband | 250 ns, whole circuit | 112 s |
| codes | 291 ns, whole circuit, plus the replica switch sweep | 134 s |
| ripple | 250 ns, whole circuit | 117 s |
| balance | 180 ns a sample, 20 samples | 1749 s (87 s a sample) |
| startup | 100 ns, lo_input and angle_gen | 93 s |
| loop | two .ac sweeps | 1.5 s |

The other three corners add the same again for every bench but balance, which runs at tt only,
so a whole sign-off takes about 60 CPU minutes. The final CI run (`.ci/run` in a clean clone
with an empty HOME, 8 cores) took 473 s of wall time, of which the spec check was 463 s.

## Documents

- doc/design_review.rst: the review findings and the runs that cover them.
- doc/notes/: one note per design failure, with its cause and fix.
- signoff/pending: every figure not met yet and every part not built yet.
