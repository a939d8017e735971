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
| NAND A | 6, 11, 14 | PMOS row (t and tdn, 6 + 6 fingers), NMOS row (t over tdn, 12 + 12 fingers), ptap on top |
| well tap | 3.2 | ntap of the one NWell shared by NAND A's PMOS and the switches |
| switches | 0 | MSAP, MSBP left and MSAN, MSBN right, 16 fingers and 2 dummies per side |
| feet | -4.2 | eight feet in one diffusion, vss on the axis, ptap below |
| NAND B | -8.4, -11.2, -16.2, -19.2 | the vertical mirror of NAND A with its own ntap, with c, cdn, gb_n and nb |
| supplies | x = +/-13, +/-14 | Metal3 spines for vss and vdd on both sides |

Each NAND2 is symmetric about the axis by itself. Its PMOS fingers run t tdn t tdn t tdn | tdn t
tdn t tdn t, with vdd on the centre stripe, and its NMOS fingers follow the series chain vss, tdn,
na, t, ga_n, t, na, tdn, vss six times, with vss on the centre stripe. So t, tdn and ga_n each have the
same geometry left and right, and they couple to out_p exactly as to out_n.

On each side of the switch row, a gate takes its net from the baseband stripe it shares: a gate
next to bb_p is an A finger, one next to bb_n a B finger. The stripes of the left side run bb_p,
out_p, bb_n, out_p, bb_p and so on, which gives the gates A BB AA BB AA BB AA BB A. The A and B
fingers of one side then have the same centroid (position sums 68 and 68), so a gradient along
the row cancels in (gA,p - gA,n) - (gB,p - gB,n). Out_p, bb_p and bb_n run on three Metal2 tracks
over the fingers (0.8, 0 and -0.8 um), and the right side is the mirror with p and n swapped.

bb_p and bb_n must each reach the other side once. They cannot swap tracks by the mirror alone,
so in the gap between the two halves bb_p climbs on Metal3 to a Metal2 track at 1.6 um, crosses,
and comes down on Metal3 to its right-hand track, while bb_n does the same below through -1.6
um. Both paths have 3.2 um of Metal3, 2.0 um of Metal2 and four Via2, so they match in R and C.

The gate trunks are pairs of Metal3 wires at x = +/-4 um (ga_n, from NAND A down to the feet) and
+/-5 um (gb_n, from NAND B up to the switches). NAND B is placed so that both trunks are 12.73 um
long, and the gate straps of both nets have the same extents. A fingers are contacted above their
row and B fingers below, on Metal1 straps.

In the feet row the two stacks of one side share their out stripe: vss, B, fp1, A, out_p, B, fp3,
A, vss. Over the whole row A and B have the same centroid, but within one side they are one pitch
(1.38 um) apart, because a chain of two stacks always alternates. A balanced A B B A order would
need an out_p stripe at a diffusion end, and its shorted dummy would hang a 2 um by 1 um gate on
out_p. We took the one-pitch offset, since the feet are weak compared with the switches.

## Sizes

Every device has the schematic's size, drawn as fingers of 4 um (switches and NAND2s, l = 0.13
um) or one finger of 2 um by 1 um (feet). The series NMOS of the NAND2s (MNA1, MNA2, MNB1, MNB2)
are w=48u ng=12; they were first drawn at w=32u ng=8, which missed core_gate_fall (see below). The
dummies are shorted, with gate, drain and source on one net, so LVS drops them:

| row | dummies | net |
|---|---|---|
| switches | 2 per side, at both ends | bb_p left, bb_n right |
| NAND PMOS | 2 | vdd |
| NAND NMOS | 2 | vss |
| feet | 2 | vss |

The cell is 28.6 um by 33.8 um, 966.68 um2 (mixer_core.area_um2 of the run below, from the
extracted layout). The NAND2 NMOS diffusions are 13.56 um wide and stay inside the supply
spines, so the wider stacks did not change the area.

## Results

From the run of 23 December 2026 (`signoff run signoff/mixer_core.toml`, signoff 1.6c), on the
extracted layout (Magic, capacitance only):

| check or row | tt | ss_cold | ff_cold |
|---|---|---|---|
| DRC | 0 errors | | |
| LVS | match | | |
| core_gate_fall, 20-80 % fall of ga_n (at most 35 ps) | 23.1 ps | 32.7 ps | 16.3 ps |
| gate_coupling (within 0.3 fF) | 0.0000 fF | | |
| input_coupling (within 0.3 fF) | 0.0000 fF | | |

The coupling terms are exactly zero because Magic extracts the mirrored geometry identically.
The row is not blind to asymmetry: on the first drawing, moving only the right-hand ga_n trunk
from 4.0 to 3.4 um, next to the out_n trunk, gave -0.26 fF in a scratch extraction. The extracted
wiring of ga_n is 32.0 fF and that of gb_n 32.4 fF. The largest parts are to vdd (11.6 fF and
10.0 fF) and to na and nb (8.3 fF each), whose Metal1 stripes alternate with those of ga_n and
gb_n in the NAND2 NMOS rows.

The schematic gives 21.6, 30.0 and 15.5 ps for core_gate_fall at tt, ss_cold and ff_cold (`signoff
sim signoff/mixer_core.toml core_edges --corner tt,ss_cold,ff_cold --schematic`), so the wiring
costs 2.7 ps at ss_cold.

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
  fingers, which keeps vss on the centre stripe. Drawn, it gives the 32.7 ps above.
