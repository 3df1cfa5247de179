# Model could not replay its lowest level at the fast hot crossing

`signoff sim tb/design.toml model --corner ff_hot_passives_high` stopped in its first detector run with
"the array run never swung within 5% of 130 mV" (commit 940d31c).

Cause: the array runs ramp the coil's loss along a path aimed with the typical array. At the fast hot
crossing the array is stronger, so the run's swing starts near 160 mV and never passes the lowest of the
eight detector levels.

Fix: the model replays only the levels that some period of the array run reaches within 5%, and says
which it leaves out. At tt, ss and ff every level is reached, so their fits are unchanged. At the fast hot
crossing code 40 keeps seven levels, from 160 to 370 mV, which still bracket its 261 mV trip.
