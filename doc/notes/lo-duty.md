# LO duty follows the MOS skew

The settled duty of lo moves with the P/N skew of the kit. We ran lo_input from the schematic
(build/lo_input.spice) into the splitter input of angle_gen (two inverters, PMOS 4 um in two
fingers and NMOS 2 um, 0.13 um) with the 400 mV sine from 50 ohm, a 150 ns transient at 1 ps
step, and took the duty at vdd/2 over the last 40 LO periods:

| corner | duty (%) | lo rising delay (ps) | lo falling delay (ps) |
|---|---|---|---|
| tt, 1.20 V, 27 C | 49.93 | 72.4 | 71.7 |
| sf, 1.20 V, 27 C | 49.06 | 77.2 | 64.7 |
| fs, 1.20 V, 27 C | 50.86 | 67.5 | 78.8 |

The startup and loop benches with the same load (`signoff sim signoff/upmix.toml startup` and
`loop`, schematic) still pass at the four sign-off corners:

| corner | startup_ns | settled duty (%) | loop phase margin (deg) |
|---|---|---|---|
| tt | 8.83 | 49.93 | 83.9 |
| ss_hot | 11.38 | 50.13 | 83.9 |
| ss_cold | 11.40 | 50.17 | 81.3 |
| ff_cold | 6.30 | 49.85 | 83.6 |

## Cause

The feedback resistor holds the gate at the average of o1, and that average is the duty of o1
times vdd, not the trip point of either inverter. When the skew moves the trip point, the sine
at the gate is no longer centred on it. The loop only halves the error, because its gain with
the LO running is vdd/(pi A), about 1.1 for the 350 mV that reaches the gate. At sf the result
is a rising lo edge 12.5 ps later than the falling one, which is the 0.94 % duty error.

The area duty of o1 does not predict the duty of lo. It is 0.04 % from the lo duty at sf but
0.5 % at tt and 1.1 % at fs, because the edges of o1 change shape with the skew. Any correction
therefore has to sense lo itself.

## Duty loop tried

We added a second loop in a scratch netlist: lo is filtered by two rppd/MIM sections, a
differential pair (NMOS 4/2 um, PMOS mirror 2/2 um, 5 uA tail from an rppd reference) compares
it with vdd/2 from an rppd divider, and its output drives the gate of a PMOS (2/2 um) that
sources current into the gate node against a fixed 2.5 uA NMOS sink. The trim PMOS matches the
mirror diode, so no correction is needed when the output sits at the diode voltage. The loop
can be opened between the amplifier output and the trim gate, like fb and in.

```
.subckt lo_duty lo in ctl trim vdd vss
XRS lo sense vss rppd w=0.5e-6 l=13e-6 m=1 b=1
XCS1 sense vss cap_cmim w=7e-6 l=7e-6 m=1
XRS2 sense avg vss rppd w=0.5e-6 l=13e-6 m=1 b=1
XCS avg vss cap_cmim w=7e-6 l=7e-6 m=1
XRD1 vdd ref vss rppd w=0.5e-6 l=50e-6 m=1 b=4
XRD2 ref vss vss rppd w=0.5e-6 l=50e-6 m=1 b=4
XCR ref vss cap_cmim w=7e-6 l=7e-6 m=1
XRB vdd bn vss rppd w=0.5e-6 l=50e-6 m=1 b=4
XMN5 bn bn vss vss sg13_lv_nmos w=2u l=2u ng=1 m=1
XMN6 tail bn vss vss sg13_lv_nmos w=2u l=2u ng=1 m=1
XMN7 in bn vss vss sg13_lv_nmos w=1u l=2u ng=1 m=1
XMN3 dn avg tail vss sg13_lv_nmos w=4u l=2u ng=2 m=1
XMN4 ctl ref tail vss sg13_lv_nmos w=4u l=2u ng=2 m=1
XMP3 dn dn vdd vdd sg13_lv_pmos w=2u l=2u ng=1 m=1
XMP4 ctl dn vdd vdd sg13_lv_pmos w=2u l=2u ng=1 m=1
XCI ctl dn cap_cmim w=50e-6 l=50e-6 m=1
XMP6 in trim vdd vdd sg13_lv_pmos w=2u l=2u ng=1 m=1
.ends
```

It does not work yet, for two reasons.

- We estimate that the loop has about ten times more gain without the LO than with it (43 dB
  at DC in the loop bench). With no LO the inverters
  sit at their trip points and the second inverter adds its small-signal gain, while with the LO
  running the gate offset only moves the duty by about 1.1 V/V. With a single 7 um MIM capacitor
  on the amplifier output the loop settles in about 20 ns with the LO running (sf 49.83 %,
  tt 50.07 %), but the loop bench, which has no LO, reads -42 degrees of phase margin at 77 MHz.
  With the 50 um capacitor above it reads 65 degrees at 5.2 MHz at tt, and the loop with the LO
  running then drifts for more than 500 ns (sf 49.48 %, fs 50.57 % at 600 ns, tt 50.01 %).
- The average of lo settled 2.6 mV below vdd/2 at tt with the small capacitor, far more than
  the amplifier gain explains. We think the mirror rectifies the LO ripple left on the filtered
  lo. The area duty of lo also differs from its duty at the vdd/2 crossings, by 0.02 % to 0.3 %
  in these runs, so an average sense needs a trimmed reference or a sense at the crossings.

These figures are from the listing above in transients of the whole stage with the splitter
load (150 ns for the small capacitor, 600 ns for the large one) and from a copy of the loop
bench with the new break, at tt, sf and fs only. The other corners, the supply sensitivity and
the current of the candidate were not run. It added about 40 uA at tt.

## Skew-tracking splitter tried

The second attempt left lo_input alone and tried to make the splitter cancel the skew. Pulse A
starts on a rising edge of lo through S1T (NMOS pull-down), the transmission gate and S2T, while
pulse B starts on a falling edge of lo through S1C (PMOS pull-up), SMC (NMOS pull-down) and S2C.
Slowing one of these edges should make the two branches answer the P/N skew differently. We ran
the balance deck at 1.20 V and 27 °C with no mismatch (schematic leaves and schematic core,
`tran` to 180 ns), at tt, sf and fs, with the splitter resized in a scratch netlist:

| splitter | offset tt | offset sf | offset fs | sf less fs | lo2 at sf |
|---|---|---|---|---|---|
| as built | -1.05 ps | -13.44 ps | +12.40 ps | -25.8 ps | -36.2 dB |
| S1T NMOS 0.5 um, S1C PMOS 1 um | -76.6 ps | -103.3 ps | -52.0 ps | -51.3 ps | -17.3 dB |
| SMC NMOS 0.5 um | +35.8 ps | +27.5 ps | +46.2 ps | -18.7 ps | -30.7 dB |
| 15 fF ideal load on the SMC output | | +31.8 ps | +52.0 ps | -20.2 ps | -29.3 dB |

The offset is B start less A start less half a period at the switch gates. Weakening the first
stage made the spread worse, because a slow edge into the next inverter moves with that
inverter's trip point, and the trip point falls at sf. A slow falling edge into S2C goes the
right way, but it removed only about 7 ps of the 26 ps spread for 37 ps of extra delay at tt, so
a full cancel would need about 140 ps more in one branch, with its supply sensitivity and
mismatch. We dropped the idea.

## Replica bias tried

The third attempt moved the self-bias of the input inverter onto a replica. A copy of the first
inverter with its input tied to its output sits at that inverter's trip point, and the feedback
resistor now runs mostly from the replica (rppd 0.5 um by 7.95 um) and only weakly from o1
(rppd 0.5 um by 58 um), so the sine at the gate is centred on the trip point whatever the P/N
skew. The weak o1 path keeps a resistive loop round the first inverter. With the replica alone
the duty read 50.24 % at sf and 49.73 % at fs, and the o1 share of 12 % cancels that remainder.
We ran it in scratch copies of the committed netlists (schematic leaves, the CI run's extracted
core), with a replica of half the first inverter (7.65 um and 5 um) and of its full size:

| run | tt | sf | fs | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|---|
| startup deck, settled LO duty, half replica | 50.05 % | 50.05 % | 50.06 % | 50.29 % | 50.20 % | 49.96 % |
| startup deck, start-up time, half replica | 20.1 ns | 20.1 ns | 20.1 ns | 25.2 ns | 26.4 ns | 15.1 ns |
| loop deck, phase margin, half replica | 114° | 113° | 114° | 115° | 109° | 113° |
| balance deck, A/B offset, half replica | | -0.13 ps | +2.77 ps | | | |
| balance deck, lo2, half replica | | -90.0 dB | -50.3 dB | | | |
| balance deck, A/B offset and lo2, full replica | +1.15 ps, -57.2 dB | -0.05 ps, -84.9 dB | +2.76 ps, -50.4 dB | | | |

The crossings ff at 1.08 V and 85 °C, ss with bcs passives and ff with wcs passives read 49.99,
50.20 and 49.97 %. The replica draws 105 uA at tt and 242 uA at ff_cold (half size). So the
skew is gone. The balance deck with 20 mismatch samples at tt (same seeds as CI) shows the cost:

| balance, 20 samples at tt | LO duty | A/B offset, sd | lo2, worst | carrier, worst |
|---|---|---|---|---|
| as built (CI run) | 49.68 to 50.00 % | 4.0 ps | -40.9 dB | -31.1 dBc |
| half replica | 49.48 to 50.45 % | 5.3 ps | -37.9 dB | -29.96 dBc |
| full replica | 49.52 to 50.48 % | 5.2 ps | -38.1 dB | -29.99 dBc |

The replica does not see the threshold offsets of the first inverter itself, which the o1 loop
used to halve, and a full-size replica was no better than a half-size one, so the offset of the
first inverter dominates. The carrier figures are not a result of the change. Three added
devices shift the random draws of every device behind them, and with this draw order the core
switches give -29.96 dBc in one sample, against the -30 dBc row. The carrier row has only about
1 dB of margin in any draw (note "The carrier comes from the core switches").

We kept lo_input as it is. The replica bias would close the sf and fs crossings but widen the
mismatch spread of the offset, and it should come together with a wider carrier margin.

## Next step

The replica bias is the best of the three attempts. It needs a first inverter and replica with
less threshold mismatch (larger devices, at more current) so that the offset spread stays near
4 ps, and the carrier row needs a wider margin (more, narrower switch fingers) before the extra
devices redraw the core's samples. The other routes, a pseudo-differential input stage that
starts A and B from rising edges of its two outputs, or an edge-sensed loop with a delay trim
in the splitter, change the ports of lo_input and were not started.

## Benches

The startup and loop benches now load lo with the splitter input of angle_gen (two inverters as
above), so they no longer depend on the ports of angle_gen.
