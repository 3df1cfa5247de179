# Array layout rule errors

The first two `signoff run signoff/gm_array.toml` runs of the drawn array failed DRC (nwell.2a, li.5 and
via.5a). After the PMOS pair was redrawn with 18 um fingers, the run failed again with 46 LU.3 errors.
LVS matched in every run.

Cause: the first script's shapes broke those well, local-interconnect and via rules (which shapes was not
kept), and later the top row of 18 um PMOS fingers lay more than 15 um from any n-tap.

Fix: the shapes were mended in `layout/gm_array.tcl`, and an extra VDD tap strip with its own track to
the VDD strap sits above the PMOS block. The run of the final script passes DRC with no violation.
