# A linear switch model reads 1.5 dB low

The Fourier model first treated each core switch as a conductance read from a table taken with
10 mV across the switch, at its own source level, and solved the core, the pins and the tank as
a linear periodically time-varying network. Against the transistors of the codes bench at tt
(schematic leaves, extracted core) it read +0.46 dB at code 0 and 0.9 to 1.7 dB low at codes 1
to 7, outside the 1 dB of the model_agreement row.

## Cause

The outputs do not sit near the baseband common mode. Between pulses the feet pull both outputs
towards ground, and the gate edges kick them through the switch and foot capacitances. In the
codes transient at tt the common mode of out_p and out_n ran from -0.22 V to 1.12 V at code 7
(mean 0.53 V, 0.50 V at 2fLO) and from -0.29 V to 0.35 V at code 0. Each switch therefore turns
on with about 1 V across it and works mostly as a gated current source, which a small-signal
conductance cannot describe. The plan's recipe (conduction at the source level and the recorded
common mode) points at the same effect.

## Fix

The model now solves the core as a nonlinear periodic circuit (damped Newton on the whole
period) from tables that the codes bench takes at the same corner:

- the switch current against gate, drain and source voltage, and one foot stack's current
  against gate and drain (DC sweeps of kit devices of the core's sizes);
- the charge that each gate pushes into the drains and sources, from the gate capacitances of
  those devices against gate voltage at 2.41 GHz;
- each output's capacitance against its own voltage and the pin capacitance, from AC runs of
  the extracted core with the pulses off. The output capacitance is 76 fF at 0 V and 52 fF at
  vcm, because the junctions of the feet and switches change with the output level.

Each step was run on the tt parameter file of one codes run (errors are model less transistors):

| model | code 0 | code 3 | code 7 | common mode at code 7 (mean, 2fLO) |
|---|---|---|---|---|
| linear conductances | +0.46 dB | -1.67 dB | -1.53 dB | |
| device tables | -0.85 dB | -1.98 dB | -1.50 dB | 0.39 V, 0.45 V |
| and gate charge | -0.25 dB | -1.10 dB | -0.77 dB | 0.47 V, 0.54 V |
| and output capacitance against voltage | -0.18 dB | -0.42 dB | -0.46 dB | 0.51 V, 0.49 V |

The transistors read 0.53 V and 0.50 V for the common mode at code 7. With all three parts the
codes bench gave model_error_db of 0.46, 0.50, 0.62 and 0.46 dB at tt, ss_hot, ss_cold and
ff_cold, first in a signoff sim of the bench and then in the CI run. The model reads low at every
code, by 0.2 to 0.6 dB. A source-level dependence of the gate charge moved the figures by less
than 0.05 dB and was left out.

The remaining 0.2 to 0.6 dB was looked at on the tt parameter file of the CI run. Tables taken
with the body at 1.17 V (the level of vdd_f) moved codes 0 to 2 up by 0.1 dB and left the worst
code at -0.43 dB. Tables on a grid of 12.5 mV in place of 25 mV changed nothing. The output
capacitance taken with one switch on (96 fF at -0.3 V) in place of off brought the worst code to
-0.38 dB, but with the pin held by an ideal source that figure also carries the channel, whose
charge the gate coupling already counts, so it was left out.

