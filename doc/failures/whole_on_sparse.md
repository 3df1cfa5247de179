# Whole runs fell back to the Sparse solver

Every deck of the whole bench logged "Using SPARSE 1.3 as Direct Linear Solver", and one `whole` run at
tt with a Q of 12 took 668.6 s of CPU for its calibration alone and 104 to 111 s for each steady run
(`signoff sim`, schematic sensing path, extracted array, run folder `build/scratch/whole_tt12`).

Cause: the decks named no solver, and this ngspice build takes Sparse unless it is told otherwise, though
it is compiled with KLU.

Fix: `tb/whole.py` names KLU in the options of every deck it writes, except the `.noise` deck, which
must stay on Sparse. The steady run at code 14 from that folder, rerun by hand with KLU, gave the same
swing (229.17 to 229.55 mV) and frequency (1.001862 against 1.001863 MHz) with 98.5 s of CPU against
125.9 s on Sparse. A maximum time step of 20 ns in place of 10 ns saved another 21%, but moved the
frequency by 0.08%, a tenth of that row's margin, so the step was kept.
