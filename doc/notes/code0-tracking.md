# Code 0 does not track the switch turn-on over temperature

With the pulses cut at the switch gates, code 0 is an overlap of t and tdn at the NAND2 inputs
that is only a few picoseconds longer than the dead overlap, the longest one that still leaves
the switches off. The codes bench needed code 0 to conduct at least 0.005 of a period (its floor
for a gain figure worth comparing, since replaced by a cg3 floor of -40 dB set from the core
sweep's residue), and the cg3_span row needs code 0 at or below about 0.009 at tt. The conduction grows by about 0.001 per picosecond of overlap, so the code-0 overlap must
sit within about 2 ps of its target at every corner.

## What failed

The dead overlap is the time the NAND2 needs to pull the switch gates from vdd down to
vcm - |Vtp|. It follows the MOS speed, but also |Vtp|, which rises at cold, and vdd - vcm,
which differs between the corners. The code-0 overlap is the delay line less the lead, which
are both logic stages, and follows the MOS speed only. At ss the lead delay hardly changes
between -40 and 85 °C, while the switches need about 7 ps more overlap at -40 °C than at 85 °C.
At tt the two paths agree, so the first cut met every row at tt and lost code 0 at ss_cold and
ff_cold, or the span at ss_hot, depending on where the overlap was set.

## Attempts

All were scratch netlists of angle_gen, driver and mixer_core run by the codes bench at tt,
ss_cold, ss_hot and ff_cold. Attempts 1 to 4 simulated the schematic core with 32u NAND2
stacks; attempt 5 used the extracted core with the 48u stacks.

| attempt | what it changed | result |
|---|---|---|
| 1 | code 0 nearly unstarved, the overlap set by one extra logic stage in the line | tt met (span 12.1 dB); ss_cold top step -0.17 dB; ss_hot span 6.7 dB; ff_cold code 0 at 0.0018 |
| 2 | the starved current mirrored from a diode-referenced source, to make the line's delay flat in temperature | the line stayed 14 ps slower at ss_hot than at ss_cold, and the code range spread 1.7 times from tt to ss |
| 3 | a one-eighth replica of the NAND2 and its load in each line, with a switch-replica detector sourced from 0.75 vdd | the detector's response at ss_cold took 265 ps of overlap at code 0 (74 ps at tt); dropped |
| 4 | a last line stage starved from a fixed fraction of vdd (vbx), near threshold, so slower at cold | ss_cold moved up against ss_hot as wanted, but at 1.32 V vbx rises and ff_cold lost code 0 |
| 5 | a resistive foot under the first lead stage, slower at hot | tt span 11.9 dB, but code 0 fell below the floor at ss_cold and ff_cold; these runs kept every corner at 1.20 V by a deck error, so only the tt figure stands at its corner's supply |

## What stands

We kept attempt 4 with the stage-2 NMOS of each line at 2.1 um and code legs of 0.78 um, which
puts code 0 above the floor at all four corners on the drawn core and keeps every step positive.
In the CI run cg3_monotonic and duty_best are met at every corner, and the span reads 6.74 dB at
tt, 2.15 dB at ss_hot, 3.00 dB at ss_cold and 11.12 dB at ff_cold, with code 0 at 0.019, 0.045,
0.045 and 0.0064 of a period. The slow corners at 1.08 V came out far wider than the last scratch
runs (attempt 5 and the sizing after it) had shown, because those kept the supply at 1.20 V. The span
row stays open in signoff/pending.

A fix needs the code-0 overlap to be measured against the switch itself: a replica that sees
the real vcm and |Vtp| and is fast where the real switch is (attempt 3 failed on the detector's
own delay), or a loop that trims the code-0 overlap to a target conduction of a replica switch.

## What fixed it

The conduction is now locked rather than set (leaf angle_lock, note "The conduction loop: what
failed on the way to angle_lock"). In the CI run of commit 8d71218 code 0 locks at 0.0047,
0.0052, 0.0058 and 0.0049 of a period at tt, ss_hot, ss_cold and ff_cold, and the span reads
14.47, 13.62, 12.76 and 14.04 dB.
