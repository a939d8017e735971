# Codes and ripple at the slow corners

The review expected the best-code duty, the code span and the supply ripple to be at risk at
ss_hot and ss_cold, so the codes and ripple benches were run there while the first circuit was
put together (schematic, `signoff sim signoff/upmix.toml codes ripple --corner ...`).

## Ripple

With the first vdd_f filter (29.5 ohm, 13 MOS capacitors of 38 pF, RC of 14.6 ns) the ripple
spur at 2.41 GHz +/- 35 MHz read -33.7 dBc at tt, -28.1 dBc at ss_hot and -25.9 dBc at ss_cold.
The LO path moved by 0.21, 0.41 and 0.51 ps per mV of ripple at the vdd pin, against a budget of
0.25 ps/mV. The slow corners were worse than the plan assumed because the starved delay and the
driver chain both slow down together with the supply.

The filter resistor could not grow, since the drop must stay under 40 mV at the 1.28 mA of
ff_cold. The decoupling was therefore raised to 32 capacitors (1.2 nF, RC of 36 ns). The same
runs then gave -39.7 dBc at tt, -33.8 dBc at ss_hot and -31.2 dBc at ss_cold, with the path at
0.08, 0.16 and 0.20 ps/mV. The decoupling is about 0.1 mm² of thin-oxide gate, which the layout
of the whole IP must budget.

## Codes

At ss_hot and ss_cold codes 0 and 1 do not reach the switches at all, because the driver chain
swallows pulses under about 100 ps at pa_n and the slow corners make that minimum wider (see
the note "Narrow codes did not reach the switches"). Code 2 is the narrowest code that conducts
there (effective conduction of 0.027 at ss_hot and 0.052 at ss_cold in the CI run). The best-code
duty reads 0.157 at ss_hot and 0.168 at ss_cold, against at most one-sixth. Moving the whole code range down would free the slow-corner
duty but kill more codes at tt, so no change of the code bank alone meets both. Both rows stand
in signoff/pending until the driver passes narrower pulses.
