# Start-up through the vdd_f filter

The startup bench ramps the vdd pin of the whole top level from 0 to vdd in 10 ns, with the LO
running from t = 0 through 50 ohm, the baseband at vcm through 50 ohm per pin, code 7 through
1 kohm and the PA input model as load. Every block draws its real supply current through the
17.4 ohm rppd and the 1.2 nF of MOS decoupling. startup_ns is the time from the end of the ramp
to the first LO period at the lo node after which every period stays within 0.25 % of the final
duty.

With the filter alone, the LO at tt settled 72.6 ns after the ramp, against a limit of 50 ns
(`signoff sim signoff/upmix.toml startup --corner tt` on commit 0d88797, schematic leaves,
extracted mixer_core).

## Cause

The rppd charges the decoupling with a 21 ns time constant while the ramp is still rising, so
vdd_f was only 0.38 V at the end of the ramp and then crept up to its loaded level of 1.164 V.
The settled duty of lo follows vdd_f by about 0.01 % per mV near the end, so the 0.25 % band is
reached only when vdd_f is within about 25 mV of its final value:

| time (ns) | vdd_f (V) | lo duty (%) |
|---|---|---|
| 20 | 0.70 | 39.3 |
| 50 | 1.054 | 48.64 |
| 80 | 1.137 | 49.61 |
| 150 | 1.164 | 49.88 |

The earlier tolerance of 1 % hid most of this tail (about 45 ns at tt).

## First fix

A PMOS bypass (800 um, 2.6 ohm on) was placed across the filter resistor, on only during
power-up. Its gate was driven by an inverter on vdd whose input, pu_sense, was lifted by a
2.4 pF cap_cmim from vdd and pulled back to vss by a 7.8 kohm rppd. On a fast ramp pu_sense
followed vdd and the bypass charged vdd_f close to vdd, and pu_sense fell back through the
inverter's threshold 8 to 19 ns after the ramp (ff_cold to ss_cold). The release time was chosen
in a scratch deck of the filter alone, with a resistor standing in for the chain's current
(12 um of rppd released too early, 20 um too late, 15 um put vdd_f within 20 mV by 16 to 22 ns).

With that bypass, `signoff sim signoff/upmix.toml startup` on commit 95dbaa1 (schematic leaves,
extracted mixer_core, 150 ns transient) read:

| corner | startup_ns | settled duty (%) | vdd_f peak, final (V) |
|---|---|---|---|
| tt | 18.8 | 49.89 | 1.170, 1.165 |
| ss_hot | 25.1 | 50.11 | 1.053, 1.049 |
| ss_cold | 25.2 | 50.17 | 1.061, 1.049 |
| ff_cold | 13.8 | 49.79 | 1.288, 1.280 |

A 100 ns ramp did not fire it, and the LO then took 50.2 ns at ss_cold. The bypass now follows
the drop across the filter resistor with hysteresis (leaf powerup_bypass). The note "The
power-up bypass fired only on a fast ramp" gives the failure, the design and its figures for the
10 ns and 100 ns ramps that the startup bench runs.

## Slow ramps and supply drops

Two cases were run once outside CI with the whole top level (schematic leaves, extracted
mixer_core), from scratch copies of benches/startup.sp under `signoff sim` on the change that
added powerup_bypass, and measured with `python3 -m upmix.settle --file ... --ramp-end-ns ...`:

- a 1 us ramp of the vdd pin, run to 1140 ns;
- a 10 ns ramp, then at 200 ns a drop of the vdd pin (and of the code driver's supply) to 0.6 V
  in 10 ns, 30 ns there, and back to vdd in 10 ns, run to 390 ns and measured from the return at
  250 ns.

| case | corner | LO settled after the ramp or the return | settled duty (%) | bypass | vdd_f at the ramp's end or the return, final (V) |
|---|---|---|---|---|---|
| 1 us ramp | tt | at the ramp's end | 49.89 | on for 192 ns early in the ramp, off 471 ns before its end | 1.140, 1.165 |
| 1 us ramp | ss_cold | 1.4 ns | 50.17 | never on | 1.025, 1.048 |
| drop to 0.6 V | tt | 15.1 ns | 49.89 | on from 246.7 to 259.0 ns | 0.951, 1.165 |
| drop to 0.6 V | ss_cold | 17.7 ns | 50.17 | on from 248.1 to 263.3 ns | 0.824, 1.048 |

On the 1 us ramp the filter alone keeps vdd_f within about 25 mV of its loaded level, which is
inside the LO's duty band, so the bypass is not needed there. During the drop vdd_f falls to
0.69 V at both corners, the comparator turns the bypass on as the pin comes back, and vdd_f
peaks 20 to 21 mV above its final level after the release.

## Limits of the fix

- The bypass takes up to about 160 mA at tt and 230 mA at ff_cold from the vdd pin during a
  10 ns ramp (filter-only scratch deck), against 69 mA through the rppd alone, and 20 to 66 mA
  during a 100 ns ramp. The supply and its bond wire must deliver that, or the ramp will be
  slower.
- While vdd is below vdd_f, as in a supply drop, the bypass conducts backwards from vdd_f into
  vdd, so vdd_f follows the pin down faster than through the filter alone. It recharges as soon
  as the pin returns.
- Between about 200 and 400 ns of ramp the bypass turns on and off a few times during the ramp.
  That lasts only while the ramp does.
