# Replica switch conductance came out negative

The first codes run stopped in its post script with "the switch does not conduct with its gate
at ground".

Cause: the conductance table of the replica switch was taken as minus the current of the drain
source. ngspice reports the current of a voltage source as flowing from its positive node
through the source, so the PMOS current into the drain node already reads positive.

Fix: the table in benches/codes.sp uses the source current with its own sign. The measurement
refuses a table whose full-on conductance is not positive (tests/test_measure.py), which is
how the error was seen instead of giving a negative conduction.
