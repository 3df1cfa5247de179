# Self-bias loop of the squarer near oscillation

The first AC-coupled squarer had nothing at N but the gates, the coupling capacitor in series with the
high-impedance pair output, and the resistor's own capacitance. `tb/squarer_loop.sp` gave 31 deg of phase
margin at tt and 30 deg at ff, with crossovers of 15 and 26 MHz.

Cause: the inverter's output pole, set by RF and its own capacitance, sat below the loop's crossover.

Fix: CN (1 pF) from N to VSS brings the crossover down to 1.6 MHz at tt and 2.6 MHz at ff, and a shorter
RF (0.6 MOhm) lifts the output pole. The margin is now 68 deg or more at every corner.
