# Whole run over its CPU budget

One `whole` run at tt with a Q of 12 is budgeted at 480 s of CPU. In the `.ci/run` of commit 5f21244 it
took 1354.8 s with the array and the sensing path extracted, and the spec stage took 24088 s against 3
hours.

Cause: ngspice's cost here grows with the number of kit devices, and the extracted blocks hold every
finger and every dummy as a device of its own. The machine adds to it: the unchanged design of commit
0570365 spent over 906 s in its calibration run here, against 384.4 s in the CI run that set the budget,
and a run's CPU time rises by half when seven runs share the machine.

Tried: dummies at row ends alone (399 to 289 array devices), KLU named in the decks (22% off a steady
run), the configurations side by side in `make check`, then the array's pairs in wider fingers with dummy
poly at the pair rows' ends (289 to 199 devices, commit a0cf008: 1136.5 s in a design run) and no code
sweep in CI's sampled runs. A maximum time step of 20 ns was measured and not taken, because it moved
the frequency by a tenth of its row's margin.

The `.ci/run` of commit b8874c7 gave the best figure of a CI run, 545.1 s at tt with a Q of 12 and a
spec stage of 7809 s. The `.ci/run` of commit 4b5989f, after the array's tail-gate switches were
redrawn, gave 1129.3 s and a spec stage of 18678 s. A 40 us run of the array before and after that
change, side by side on the same machine at tt, took 66.4 and 60.6 s, so the rise is the machine's.

Still missed: the row stands in `signoff/pending` with its best figure.
