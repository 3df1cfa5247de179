# Offset deck hid the bias tree's mismatch

`tb/offset.sp` fed IDET, ICMP and ITH from ideal current sources, and gave a trip sigma of 1.44 mV at the
comparator input over 30 samples at tt. With `bias_tree` in their place (IREF still the bench's 2 uA), the
same deck tripped at 150.0 to 236.9 mV of swing, 5.19 mV of sigma at the input
(`signoff sim tb/design.toml offset --corner tt`, schematic, run folder `build/offset_tree0`), and two of
the 30 samples reached the drive's 150 mV floor before they tripped.

Cause: the threshold and detector mirrors were single units of 1/2 (PMOS) and 1/4 (NMOS) near weak
inversion. ITH had a sigma of 6.3% of its 0.25 uA, and ITH across RTH sets the trip. The ideal sources
hid all of it.

Fix: the NMOS input units and the threshold master with its IDET and ITH outputs are 2/20 units with
40 um2 of gate, on a master of their own (PBT), so their 2 pF of gate does not slow the array's bias on
PB. ITH's sigma fell to 1.1%. The offset deck now holds the real tree, and row trip_spread holds its sigma
in CI with the planted fault `tests/faults/ith_small_units.patch`.
