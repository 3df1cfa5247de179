# Crossing runs skipped by make

The first `make crossings` started only one of squarer_loop, headroom and disabled at each crossing, and
make warned that a pattern recipe did not update its peer targets. Each `signoff sim` there also ran the
mismatch samples and several cores.

Cause: one pattern rule with three targets is a grouped rule in GNU make, so its recipe ran once a stem.

Fix: one pattern rule a bench, through a shared `crossing` recipe that runs the nominal case on one core
(`--samples 0 -j 1`). The run was stopped and started again before any figure was read.
