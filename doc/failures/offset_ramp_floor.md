# Offset samples tripped below the drive's floor

With the new bias tree, `make offset` at ff gave no trip in 2 of its 30 samples (sample 7 first).

Cause: the drive fell from 250 mV to a floor of 150 mV. At ff the res_high_po corner puts the trip near
156 mV, so a low sample never crossed it, and at the fast hot crossing with the passives high the trip
sits near 232 mV, too close to the 250 mV start.

Fix: the drive holds at 300 mV and falls at 2 mV/us to 100 mV, which brackets the trip at every corner and
crossing. The run is 120 us long.
