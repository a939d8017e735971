# Drawing mixer_core

mixer_core is drawn by layout/mixer_core.tcl (`make layout`, which writes build/mixer_core.gds).
The script calls the kit's Magic generators for one-finger devices only and places every finger
itself, so that fingers of different devices can share one diffusion. All wiring is straight
rectangles placed by the script. The cell is mirror-symmetric about the vertical axis x = 0, with
out_p on the left and out_n on the right, and the mirror keeps A as A and B as B.

![mixer_core layout](../mixer_core_layout.png)

The picture is made by `make picture` from the same GDS.

## Floorplan

From top to bottom, every row centred on the axis (y of the row centres):

| row | y (um) | contents |
|---|---|---|
| NAND A | 10.6, 15.6, 18.6 | PMOS row (t and tdn, 6 + 6 fingers), NMOS row (t over tdn, 12 + 12 fingers), ptap on top |
| well tap | 7.8 | ntap of the one NWell shared by NAND A's PMOS, sense A and the switches |
| sense A | 5.0 | MSEA, 6 fingers and 2 dummies on the axis |
| switches | 0 | MSAP, MSBP left and MSAN, MSBN right, 32 fingers of 2 um and 2 dummies per side |
| feet | -4.2 | eight feet in one diffusion, vss on the axis, ptap below |
| sense B | -10.2 | MSEB, drawn like sense A but strapped below, in NAND B's NWell |
| NAND B | -13.0, -15.8, -20.8, -23.8 | the vertical mirror of NAND A with its own ntap, with c, cdn, gb_n and nb |
| supplies | x = +/-13, +/-14 | Metal3 spines for vss and vdd on both sides, over the outer part of the switch row |

Each NAND2 is symmetric about the axis by itself. Its PMOS fingers run t tdn t tdn t tdn | tdn t
tdn t tdn t, with vdd on the centre stripe, and its NMOS fingers follow the series chain vss, tdn,
na, t, ga_n, t, na, tdn, vss six times, with vss on the centre stripe. So t, tdn and ga_n each have the
same geometry left and right, and they couple to out_p exactly as to out_n.

On each side of the switch row, a gate takes its net from the baseband stripe it shares: a gate
next to bb_p is an A finger, one next to bb_n a B finger. The stripes of the left side run bb_p,
out_p, bb_n, out_p, bb_p and so on, which gives the gates A BB AA BB ... AA BB A, 16 A and 16 B
fingers. The A and B fingers of one side then have the same centroid (position sums 264 and
264), so a gradient along the row cancels in (gA,p - gA,n) - (gB,p - gB,n). Out_p, bb_p and bb_n
run on three Metal2 tracks over the fingers (0.6, 0 and -0.6 um, 0.36 um wide), and the right
side is the mirror with p and n swapped. The row reaches x = +/-19.5 um, past the supply spines,
which cross it on Metal3 alike on both sides.

bb_p and bb_n must each reach the other side once. They cannot swap tracks by the mirror alone,
so in the gap between the two halves bb_p climbs on Metal3 to a Metal2 track at 1.6 um, crosses,
and comes down on Metal3 to its right-hand track, while bb_n does the same below through -1.6
um. Both paths have 3.2 um of Metal3, 2.0 um of Metal2 and four Via2, so they match in R and C.

The gate trunks are pairs of Metal3 wires at x = +/-4 um (ga_n, from NAND A down to the feet) and
+/-5 um (gb_n, from NAND B up to the switches). The ga_n trunk is 17.33 um long and the gb_n trunk
18.33 um, because the switch row's lower strap, where the gb_n trunk ends, moved 1 um up when
the fingers became 2 um wide. The gate straps of both nets have the same extents. A fingers are contacted above their
row and B fingers below, on Metal1 straps.

In the feet row the two stacks of one side share their out stripe: vss, B, fp1, A, out_p, B, fp3,
A, vss. Over the whole row A and B have the same centroid, but within one side they are one pitch
(1.38 um) apart, because a chain of two stacks always alternates. A balanced A B B A order would
need an out_p stripe at a diffusion end, and its shorted dummy would hang a 2 um by 1 um gate on
out_p. We took the one-pitch offset, since the feet are weak compared with the switches.

## Sense fingers

MSEA and MSEB (w=12u ng=6) each sit on the axis, MSEA between the switch row and NAND A and MSEB
between the feet and NAND B, so the A sense is at the A end of the core and the B sense at the B
end. They cannot sit at the left and right ends of the switch row. The mirror maps one end onto
the other and keeps A as A, so a ga_n finger at one end would need a ga_n twin at the other,
which would split the sense across the core. On the axis each row is symmetric about it like a NAND2,
and ga_n and gb_n still couple equally to out_p and out_n.

Each sense row is drawn like a piece of the switch row: six 2 um fingers at the 0.51 um pitch,
a shorted dummy at each end, A fingers contacted above and B fingers below on the same Metal1
strap. The stripes run vcm_s, sense_a, vcm_s, sense_a, vcm_s, sense_a, vcm_s with sense_a on the
axis, so the row is mirror-symmetric and both dummies sit on vcm_s. The strap is joined on Metal2 to the gate net's own trunks (x = +/-4 um for
ga_n, +/-5 um for gb_n), so the sense gate is fed from the same trunk as the switch gates.

The sense drains run on a Metal2 track on the side of the row away from the core, where sense_a
and sense_b are labelled. vcm_s runs on a Metal2 track on the core side of each row and joins the
two rows on Metal3 along the axis, between the bb_p and bb_n crossings, at least 2.4 um from
every out_p and out_n shape. Each row shares the ntap of its NAND2, and NAND B's NWell is grown
upwards to hold MSEB.

Coupling of the sense nets to the outputs, from the signoff run of the working tree with 2 um
fingers (`signoff run signoff/mixer_core.toml`, signoff 1.6c, extracted layout):

| net | C to out_p | C to out_n |
|---|---|---|
| sense_a | 0.0000 fF | 0.0000 fF |
| sense_b | 0.0000 fF | 0.0000 fF |
| vcm_s | 0.045 fF | 0.035 fF |

Magic writes no capacitor between the sense drains and the outputs at all, so the four sense
figures that upmix.coupling prints are zero. The small vcm_s difference comes from the bb_p and
bb_n crossings, which are not mirror images of each other. vcm_s carries at least 20 pF, so it
does no harm. The extracted sense_a and sense_b each have 1.96 fF to vcm_s and about 0.75 fF to
their own gate net.

## Sizes

Every device has the schematic's size, drawn as fingers of 2 um (switches and sense fingers,
l = 0.13 um), of 4 um (NAND2s, l = 0.13 um) or one finger of 2 um by 1 um (feet). The switches
were first drawn as eight fingers of 4 um; the kit draws its length variation once per device,
so 16 fingers of 2 um halve that term's variance in the carrier (note "The carrier was read
against the source, not the pins"). The series NMOS of the NAND2s (MNA1,
MNA2, MNB1, MNB2) are w=48u ng=12; they were first drawn at w=32u ng=8, which missed
core_gate_fall (see below). The dummies are shorted, with gate, drain and source on one net, so
LVS drops them:

| row | dummies | net |
|---|---|---|
| switches | 2 per side, at both ends | bb_p left, bb_n right |
| NAND PMOS | 2 | vdd |
| NAND NMOS | 2 | vss |
| feet | 2 | vss |
| sense A | 2 | vcm_s |
| sense B | 2 | vcm_s |

The cell is 40.0 um by 43.0 um, 1718.7 um2 (mixer_core.area_um2 of the run below, from the
extracted layout), set in width by the switch row's NWell. With 4 um switch fingers it was 28.6 um
wide (1229.8 um2). The sense rows added 9.2 um of height, 4.6 um at each NAND2.

## Results

From the signoff run of the working tree with 2 um switch fingers (`signoff run
signoff/mixer_core.toml`, signoff 1.6c), on the extracted layout (Magic, capacitance only):

| check or row | tt | ss_cold | ff_cold |
|---|---|---|---|
| DRC | 0 errors | | |
| LVS | match | | |
| core_gate_fall, 20-80 % fall of ga_n (at most 35 ps) | 24.3 ps | 34.3 ps | 17.2 ps |
| gate_coupling (within 0.3 fF) | 0.0000 fF | | |
| input_coupling (within 0.3 fF) | 0.0000 fF | | |

Before the sense rows, the run of 23 December 2026 gave 23.1, 32.7 and 16.3 ps for
core_gate_fall, and with the sense rows and 4 um switch fingers 24.0, 33.8 and 16.9 ps. The
longer switch row with its longer straps costs 0.5 ps at ss_cold, which leaves 0.7 ps of margin
there.

The coupling terms are exactly zero because Magic extracts the mirrored geometry identically.
The row is not blind to asymmetry: on the first drawing, moving only the right-hand ga_n trunk
from 4.0 to 3.4 um, next to the out_n trunk, gave -0.26 fF in a scratch extraction. The extracted
wiring of ga_n is 38.6 fF and that of gb_n 39.7 fF. The largest parts are to vdd (14.6 fF and
13.0 fF) and to na and nb (8.3 fF each), whose Metal1 stripes alternate with those of ga_n and
gb_n in the NAND2 NMOS rows.

The schematic with the sense fingers and 4 um switch fingers gave 22.6, 31.2 and 16.2 ps for
core_gate_fall at tt, ss_cold and ff_cold (`signoff sim signoff/mixer_core.toml core_edges
--corner tt,ss_cold,ff_cold --schematic`), so the wiring cost 2.6 ps at ss_cold.

## What failed on the way

- The first GDS had two NW.e errors: the ntap ran to 0.23 um of the NWell's end, against 0.24 um.
  The tap was shortened to +/-11.4 um.
- LVS found an extra PMOS on ga_n in each NAND2. The net of the PMOS row's outer dummy stripes was
  taken from `$j % 2`, and Tcl gives 1 for -1 % 2, so the stripe at index -1 became ga_n. The two
  outer stripes are now vdd explicitly.
- With the series NMOS at w=32u ng=8, core_gate_fall missed at ss_cold: 36.9 ps on the extracted
  layout (26.2 ps at tt, 19.0 ps at ff_cold). The schematic itself gave 34.2 ps there (`signoff
  sim signoff/mixer_core.toml core_edges --corner ss_cold --schematic`), so the 29 fF of wiring on
  ga_n only took away a small margin. Adding series NMOS fingers in a scratch copy of the
  extracted netlist gave 34.3 ps for MNA1, MNA2, MNB1 and MNB2 at w=40u ng=10, and 33.4 ps at
  w=48u ng=12. The schematic took the second size, and the NMOS rows of the script grew to 12 + 12
  fingers, which keeps vss on the centre stripe. Drawn, it gave 32.7 ps.
- The first sense rows had two M3.d errors. A full via stack on the sense strap left its Metal3
  pad as an island, although the strap only goes up to Metal2. It is a Via1 now.
