# Model block runs missed their top detector level

The first model runs at ss and ff stopped with "the array run never swung within 5% of 430 mV". The
array run's loss ramp is aimed with the typical fit, and at ss and ff the swing lagged the aim and
peaked at 406 and 388 mV.

Cause: the top level sat at the end of the ramp, where the swing had no time to catch up, and the aim
was made at one corner.

Fix: the ramp's last segment aims at 650 mV over 8 us, and the top detector level is 370 mV. The
levels still bracket the trip with the planted REF-bleed fault (about 345 mV).
