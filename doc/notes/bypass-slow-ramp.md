# The power-up bypass fired only on a fast ramp

The first power-up bypass of the vdd_f filter (note "Start-up through the vdd_f filter") was
switched by a differentiator: a 2.4 pF cap_cmim from the vdd pin lifted pu_sense, and an
inverter held the 800 um bypass on until pu_sense fell back through a 7.8 kohm rppd. It was only
ever simulated with a 10 ns ramp.

## Failure

With the vdd pin ramped in 100 ns, the capacitor's current into 7.8 kohm lifted pu_sense to
about 0.2 V, far below the inverter's threshold, so the bypass never turned on. The filter alone
charged vdd_f, which ended the ramp 0.21 to 0.25 V below its loaded level (0.936 V at tt, 0.841 V
at ss_cold, 1.033 V at ff_cold), and the LO settled 48.8 ns (tt), 50.2 ns (ss_cold) and 43.8 ns
(ff_cold) after the ramp. The startup row failed at ss_cold.

## Cause

The trigger measured how fast vdd rose, not how far vdd_f was behind. The filter's lag at the
end of a linear ramp is about R·C times the slope (21 ns times 12 mV/ns, 250 mV for 100 ns), and
it then closes with the same 21 ns time constant, so every ramp slower than the differentiator's
reach left the whole lag to the filter.

## Fix

The bypass now follows the filter's own state: the leaf `powerup_bypass`
(xschem/powerup_bypass.sch) compares vdd_f with vdd and switches the bypass from that. Two rppd
dividers of one unit (39 kohm at w = 1 um, l = 150 um) put sense_f at 2/3 of vdd_f and ref at
2/3 of 0.92 vdd. An NMOS pair with a PMOS mirror compares them, and two inverters drive the
800 um bypass. While the bypass is on, a PMOS shorts the top 4.7 kohm of the vdd divider, which
lifts ref to 2/3 of 0.955 vdd. That is the hysteresis. The bypass turns on when the drop across
the filter exceeds about 8 % of vdd and turns off when it falls below about 5 %. Both thresholds
sit well above the 31 to 40 mV that the chain's current puts across the filter, and above the
10 mV of 35 MHz ripple on top of it. The block draws 56 uA at tt (42 to 73 uA over the corners, about 10 uA of it
through the vdd_f divider).

Static thresholds of the drop (DC sweep of vdd_f against a fixed vdd, scratch deck of the block's
schematic alone, kit models, the circuit of commit f388c4f):

| corner | on above (mV) | off below (mV) | loaded drop (mV) |
|---|---|---|---|
| tt | 102 | 65 | 35 |
| ss_hot | 88 | 56 | 31 |
| ss_cold | 85 | 51 | 31 |
| ff_cold | 116 | 74 | 40 |

The comparator pair is 4 um by 0.5 um a side, so its offset is about 7 mV (1 sigma) at the drop,
against at least 35 mV between the turn-on threshold and the largest drop in operation.

Two cuts failed in the filter-only scratch deck (the filter, its decoupling and a 580 ohm load
for the chain) before this one:

- The hysteresis first switched ref between two taps through PMOS pass devices. At ss_cold the
  taps sit near 0.7 V while the pass devices' wells are at 1.08 V, so they barely conducted, ref
  floated, and the bypass chattered in operation.
- The PMOS mirror was first 1 um by 0.5 um. At 1.2 V and 35 uA its diode dropped 0.79 V, which
  put N1 in triode, and the comparator's output stuck at mid-rail with the bypass half on. The
  mirror is now 4 um by 0.5 um and the bias about 18 uA at tt.

With the fix, the filter-only deck (schematic, scratch runs on the circuit of commit f388c4f)
gives these settling times of vdd_f to within 20 mV of its final level, counted from the end of
the ramp:

| ramp | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| 10 ns | 14.9 ns | 19.9 ns | 23.3 ns | 13.4 ns |
| 100 ns | 3.7 ns | at the ramp's end | at the ramp's end | 21.2 ns |
| 300 ns | 16.3 ns | 18.5 ns | at the ramp's end | at the ramp's end |

Between about 200 and 400 ns of ramp the bypass turns on and off a few times during the ramp,
because its own drop of I·R_on falls below the release threshold while the filter alone would
lag by more than the turn-on threshold. vdd_f then stays within the turn-on threshold of vdd,
which bounds the lag at the ramp's end.

The startup bench now runs the whole top level twice in one deck, with a 10 ns and a 100 ns
ramp, and the row reads the worse. `signoff sim signoff/upmix.toml startup` on the change
(schematic leaves, extracted mixer_core) and the CI run of commit f388c4f read the same:

| corner | 10 ns ramp | 100 ns ramp | bypass off after the 10 ns ramp end |
|---|---|---|---|
| tt | 17.6 ns | 11.3 ns | 12.2 ns |
| ss_hot | 23.9 ns | 10.1 ns | 17.4 ns |
| ss_cold | 23.9 ns | 10.2 ns | 17.5 ns |
| ff_cold | 13.8 ns | 15.1 ns | 8.4 ns |

The ripple bench (same CI run, every corner) reads the bypass gate at most 0.16 mV below the vdd
pin through its window, and the spur and path figures within 0.04 dB and 0.001 ps/mV of the
first bypass (note "Ripple spur from a settled supply").
