# Starving devices shared by the two delay lines

The revised plan allows each stage position's starving device to be shared by the two delay
lines, which removes its current mismatch from the A/B width difference. We tried that first
(one NMOS for both first stages, one PMOS for both second stages) in a scratch netlist of
angle_gen, the driver and the core at tt (schematic, kit models).

## What failed

At code 7 line t took 201 ps and line c 186 ps, so the widths differed by about 15 ps at every
code above 0 (3 ps at code 0). The starving node of a shared device is a charge reservoir. The
line that is idle still hangs its own output on that node through its on switch for a few
picoseconds, and how long depends on the splitter's rise and fall skew, which differs between
the A event and the B event. The reservoir then gives one line a faster start than the other.

## Fix

Each line has its own starving devices (DS1T, DS1C, DS2T, DS2C). They are sized for the
mismatch budget instead: 12 um x 1 um NMOS and 16 um x 0.4 um PMOS, in strong inversion at
code 7. With separate devices the systematic width difference fell to 0.3 ps at tt.
