# Start-up row met on a comparator glitch

`startup_us` was EN rising to the first COMP rise. Read back from the whole-circuit waveforms of the
`.ci/run` of commit 50c98ac (schematic, nominal runs of every corner and coil), that rise comes 0.13 to
0.18 us after EN, a pulse during power-up while the swing is still 10 mV. The first COMP rise that stays
high for 5 us comes 18.5 to 68.0 us after EN in the same waveforms.

Cause: the figure took any crossing, so a glitch met the 30 us limit.

Fix: `startup_us` is now EN rising to the first COMP rise after which COMP stays high for 5 us
(`first_held_rise` in `tb/waveform.py`, with tests). Row startup is pending on that figure until the
detector's start is mended.
