# Threshold resistor's body on a logic net

The first netlist of the faster comparator had RTH's body terminal on HOLD, the comparator's start-up hold
signal, instead of VSS. xschem reported an overlapped instance and a shorted pin and exited with status
10, which stopped `make netlists`.

Cause: RTH had been placed on top of an inverter of the hold circuit, so its body label and the
inverter's gate label fell on the same point.

Fix: RTH and CTH were moved clear of the hold circuit. The Makefile already fails on any xschem error,
which is how the fault was found.
