# Ripple spur from a settled supply

The ripple bench is the sideband run with a 35 MHz tone on the vdd pin, its peak set by
`.param ripple_mv = 10` in benches/ripple.sp. The transient starts from an operating point with
the LO at rest. Once the LO runs, the supply current steps up and vdd_f falls by about 30 mV with
the filter's time constant of 21 to 36 ns (note "vdd_f settling inside the measurement windows").
Over the old window of 50 to 250 ns the pulses were still drifting, and the drift leaked into the
spur bins even without any ripple.

The bench now runs for 350 ns and measures over a 200 ns window from 150 ns, which keeps the 5 MHz
bins coherent. spur_dbc is still the larger spur at 2.41 GHz +/- 35 MHz relative to the sideband,
and the post also prints each bin (spur_upper_dbc at 2.445 GHz, spur_lower_dbc at 2.375 GHz).
path_ps_per_mv is the 35 MHz modulation of the pulse A starts divided by the 35 MHz tone measured
at the vdd pin, so a run with ripple_mv = 0 prints the two bins and no path figure.

## Without ripple

The same deck with `ripple_mv = 0` in a scratch copy gives the floor of the spur bins. At ss_cold
it depends on where the window starts:

| window (ns) | 2.445 GHz (dBc) | 2.375 GHz (dBc) |
|---|---|---|
| 50 to 250 | -58.8 | -47.8 |
| 100 to 300 | -73.9 | -62.8 |
| 150 to 350 | -88.5 | -77.1 |

From 150 ns on, every corner stays far below -60 dBc:

| corner | 2.445 GHz (dBc) | 2.375 GHz (dBc) |
|---|---|---|
| tt | -107.8 | -95.8 |
| ss_hot | -96.9 | -86.1 |
| ss_cold | -88.5 | -77.1 |
| ff_cold | -121.2 | -106.8 |

Note that the start at 150 ns also has to cover the lock of any loop added to the top level later.
Its lock time must then be checked against this start.

## With 10 mV of ripple

| corner | spur_dbc | path_ps_per_mv | spur_dbc over 50 to 250 ns, same run |
|---|---|---|---|
| tt | -38.61 | 0.120 | -38.04 |
| ss_hot | -32.55 | 0.236 | -31.78 |
| ss_cold | -31.22 | 0.300 | -30.04 |
| ff_cold | -43.83 | 0.071 | -43.44 |

Over 100 to 300 ns the same runs read within 0.06 dB of the 150 ns window, so the figure is
settled. Over 50 to 250 ns they repeat the last CI run to 0.01 dB, which also shows that the
power-up bypass of the filter (note "Start-up through the vdd_f filter") leaves the ripple path
as it was. The settled window gains 1.2 dB at ss_cold, and the path moves 0.30 ps/mV there
against the 0.19 ps/mV budget.

Every figure here comes from `signoff sim signoff/upmix.toml ripple --corner CORNER` on commit
4102e4d (and the scratch copy of its deck for the zero rows), with schematic leaves and the
extracted mixer_core. A 350 ns run takes 4.4 to 5.5 minutes of one core per corner.
