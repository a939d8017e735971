# Splitter balance

The splitter makes lo_t through an inverter, an always-on transmission gate and an inverter,
and lo_c through three inverters. With all three c-branch inverters at 4u/2u the whole circuit
read an A/B offset of -8.8 ps at tt (scratch netlist, schematic, code sweep), which alone is
about -38 dB of 2fLO.

Widening or narrowing the transmission gate did not help (-35 ps at 6u, -28.5 ps at 0.5u):
the gate only adds resistance ahead of an inverter whose load is fixed. Halving the middle
inverter of the c branch (SMC, 2u/1u) slows that branch by the missing 9 ps. The offset then
read -0.2 ps and the width difference 0.3 ps at tt, and lo2 fell below -60 dB at every code.
The balance holds at one corner only; the four corners read -2.4 to 3.5 ps.
