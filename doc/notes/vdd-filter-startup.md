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

## Fix

A PMOS bypass (800 um, 2.6 ohm on) is placed across the filter resistor and is on only during
power-up. Its gate is driven by an inverter on vdd whose input, pu_sense, is lifted by a 2.4 pF
cap_cmim from vdd and pulled back to vss by a 7.8 kohm rppd. On a fast ramp pu_sense follows vdd
and the bypass charges vdd_f close to vdd. pu_sense falls back through the inverter's threshold
8 to 19 ns after the ramp (ff_cold to ss_cold). vdd_f peaks 4 to 12 mV above its loaded level
and then falls to it through the filter. In operation pu_sense is at vss and the bypass gate at
vdd, so the filter is unchanged for ripple. The circuit is in the "vdd_f supply filter" section
of spice/upmix.spice.

The release time was chosen in a scratch deck of the filter alone, with a resistor standing in
for the chain's current. A 12 um rppd released the bypass before vdd_f was charged, and vdd_f
stayed more than 20 mV below its final value until 34 to 36 ns at tt, ss_cold and ff_cold. A
20 um one held vdd_f at vdd too long (32 ns at tt). 15 um puts vdd_f within 20 mV by 16 to 22 ns
at the same three corners.

With the bypass, `signoff sim signoff/upmix.toml startup` on commit 95dbaa1 (schematic leaves,
extracted mixer_core, 150 ns transient) reads:

| corner | startup_ns | settled duty (%) | vdd_f peak, final (V) |
|---|---|---|---|
| tt | 18.8 | 49.89 | 1.170, 1.165 |
| ss_hot | 25.1 | 50.11 | 1.053, 1.049 |
| ss_cold | 25.2 | 50.17 | 1.061, 1.049 |
| ff_cold | 13.8 | 49.79 | 1.288, 1.280 |

## Limits of the fix

- The bypass takes up to about 160 mA at tt and 240 mA at ff_cold from the vdd pin during the
  10 ns ramp (filter-only scratch deck), against 69 mA through the rppd alone. The supply and its
  bond wire must deliver that, or the ramp will be slower.
- A slow ramp does not lift pu_sense past the inverter's threshold. A 100 ns ramp lifts it to
  about 0.2 V only, so the filter alone charges vdd_f, which ends the ramp about 0.25 V below its
  loaded level (filter-only scratch deck), and the LO could again take more than 50 ns. The whole
  circuit has been simulated with the 10 ns ramp only.
- When vdd falls, xpucap pushes pu_sense below vss, and it recovers through the rppd with the
  same 19 ns. A supply that drops and returns within about 50 ns gets less of the bypass. This
  case has not been simulated.
