# Self-bias loop of the squarer near oscillation

The first AC-coupled squarer had nothing at N but the gates, the coupling capacitor in series with the
high-impedance pair output, and the resistor's own capacitance. `tb/squarer_loop.sp`, run on that
schematic at each corner, gave 31 deg of phase margin at tt and 30 deg at ff, with crossovers of 15 and
26 MHz.

Cause: the inverter's output pole, set by RF and its own capacitance, sat below the loop's crossover.

Fix: CN (1 pF) from N to VSS lowers the crossover, a shorter RF (0.6 MOhm) lifts the output pole, and
2 um long inverter devices lower its transconductance. In `signoff sim signoff/phetank.toml squarer_loop`
of the committed schematic the crossover is 1.6 MHz at tt and 2.6 MHz at ff, and the margin is 68 deg or
more at every corner.
