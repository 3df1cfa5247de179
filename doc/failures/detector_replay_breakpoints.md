# Detector replay ran seven times slower than needed

The model's first detector run replayed the array's waveform as a PWL of 200 points a period, repeated
for every period of every level. At tt one such run took 55.7 s of CPU for 96 us, longer than the array
run that made the waveform, with the transient stepping at about 1 ns throughout.

Cause: every PWL point is a breakpoint, and ngspice cuts its step and its integration order at each one.

Fix: each level's period is replayed as a Fourier series of 12 harmonics in a B source, checked against
the sampled period to within 1 mV. The same run took 8.5 s, and every level's margin moved by less than
0.03 mV.
