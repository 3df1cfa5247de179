# Noise deck read the wrong plot

The model's first `.noise` deck printed no noise factor: after `noise`, ngspice makes the integrated-noise
plot current, which holds no `inoise_spectrum`, and the second `noise` then ran at 0 Hz because the
resonance found by `meas` lived in the AC plot. The bench still ran on, since the log's "Error:" lines
were not among the marks that fail a run.

Cause: vectors and `$&` references are looked up in the current plot only.

Fix: the deck copies the resonance into a control variable before leaving the AC plot and selects
`noise1` and `noise3` by name. `noise_run` fails on any "error" in its log and on any missing printed
value.
