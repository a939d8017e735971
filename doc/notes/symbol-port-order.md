# Netlist port order follows the symbol

The first netlist of driver came out as `driver pa_n pb_n vdd vss da db`, while the top level
instantiates it as `driver pa_n pb_n da db vdd vss`. ngspice connects by position, so the
supplies and outputs would have been crossed without any error.

Cause: xschem takes the port order of a netlisted schematic from the pin order of its own
symbol, not from the order of the pins in the schematic. Our first symbols listed the left-side
pins before the right-side ones.

Fix: every symbol now lists its pins in the port order of the subcircuit (driver: pa_n pb_n da
db vdd vss, mixer_core: da db bb_p bb_n out_p out_n vdd vss), whatever side they are drawn on.
The `.subckt` lines of build/*.spice were checked against the top level after the change.
