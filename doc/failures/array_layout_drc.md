# Array layout rule errors

The first two `signoff run signoff/gm_array.toml` runs of the drawn array failed DRC (nwell.2a, li.5 and
via.5a). After the PMOS pair was redrawn with 18 um fingers, the run failed again with 46 LU.3 errors.
LVS matched in every run.

Cause: well and local-interconnect spacing slips in the first script, and then the top row of 18 um PMOS
fingers lay more than 15 um from any n-tap.

Fix: the spacings were mended in `layout/gm_array.tcl`, and an extra VDD tap strip with its own track to
the VDD strap sits above the PMOS block. The run of the final script passes DRC with no violation.
