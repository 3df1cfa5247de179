# Model records missed the high-Q swing

The first `make records` table sampled the coil Q at 20, 25 and 30 only, and read as if the lock held
the swing within 150 to 320 mV from a Q of 2.7 to 30 at every corner. That line went into the first
draft of the datasheet. The lock-against-Q plot, drawn on a fine grid, showed the ss swing at 335 mV
near a Q of 28.

Cause: one LSB grows with Q, so the locked swing is a saw-tooth in Q, and a coarse grid can land on its
low teeth.

Fix: `model/records.py` works on a grid of 0.05 in Q and prints the range that each corner holds and the
first Q that misses it (ss: 24.25, 320.6 mV). The datasheet and `doc/model.md` give that range.
