# Foot stacks in one order made A and B different

With the pulses cut at the switch gates, each output first had one series foot stack with the
ga_n device on top and the gb_n device below, as in the first circuit. We ran the core alone at
tt with ideal, matched 50 % squares into two NAND2 narrowers (scratch deck, schematic) and read
2fLO at -39 dB for D near 0.1 and -28.5 dB for D near 0.01, with a 5.8 ps A/B offset and a 2 ps
width difference at the switch gates although the inputs were exactly alike.

## Cause

The top device of a stack switches its drain against the output, the bottom one against the
middle node. So ga_n and gb_n see different Miller charge and different loads, and the two
pulses are not built alike. This breaks the rule that every edge of A has a twin in B.

## Fix

Each output now has two stacks in parallel, one in each order (MF1P/MF2P and MF3P/MF4P, and the
same for out_n). Each gate net drives the same devices in the same positions. The same scratch
deck then gave lo2 below -100 dB and equal widths. The devices are 2u/1u; that is four times
the conductance of the old 1u/4u pair, which loads the tank a little between pulses and lifts
the code span by about 2.8 dB at tt (Rb stays near 2 kohm a side, above 3 Ra).
