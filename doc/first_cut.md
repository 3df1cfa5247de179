# First-cut status

This page records the first cut as it landed. The corners and the drawn array are in
[corners.md](corners.md), where the bias tree is cascoded and the detector, comparator and calibration
sequence are mended.

The whole circuit (all five leaves as transistors, the kit buffers and the calibration FSM in d_cosim)
calibrates and holds its swing at every corner and both coil Q values. Every figure below comes from the
schematic, and each table or paragraph names the run that made it.

## Array headroom

`make headroom` prints the array's operating point at full code with the coil balanced, which is the
least tail VDS of a cycle. Run with `signoff sim signoff/phetank.toml headroom`, schematic:

| Corner | Tail VDS (V) | PMOS VSG (V) | NMOS VGS (V) | Array current (uA) |
| --- | --- | --- | --- | --- |
| ss, 1.62 V, -40 C | 0.184 | 0.835 | 0.601 | 100.5 |
| tt, 1.8 V, 27 C | 0.653 | 0.612 | 0.535 | 110.7 |
| ff, 1.98 V, 85 C | 1.134 | 0.397 | 0.450 | 117.2 |

The stack closes at ss with 34 mV above the 0.15 V that the tail needs, so no fallback was used.
The pairs use minimum channel length to get there (PMOS 0.84 V and lvt NMOS 0.54 V at 55 uA, ss, -40 C).

## Clock squarer

The squarer's pair takes the tank's common mode from 0.87 V at ss to 1.70 V at ff, and its output is AC
coupled (CC, 2 pF) into an inverter that RF (0.6 MOhm) biases at its own threshold. A replica of that
inverter, whose threshold therefore sits at the bias of Y, and a minimum inverter drive CLKOUT. CN (1 pF)
at the inverter's input sets the self-bias loop's crossover.

`tb/squarer_loop.sp` reads the loop's return ratio at its operating point, with the array at full code on
the Q of 12 coil and a kit flip-flop on CLKOUT. It is run with `signoff sim signoff/phetank.toml
squarer_loop --corner CORNER`, schematic:

| Corner | Threshold (V) | Loop gain (dB) | Crossover (MHz) | Phase margin (deg) |
| --- | --- | --- | --- | --- |
| tt, 1.8 V, 27 C | 0.639 | 46.1 | 1.62 | 75.9 |
| ss, 1.62 V, -40 C | 0.539 | 45.2 | 0.27 | 91.9 |
| ff, 1.98 V, 85 C | 0.744 | 44.6 | 2.65 | 68.3 |

The loop is not broken. The deck drives a 1 A AC current into the inverter's input in one copy of the
circuit and into its output in another, and takes the inverter's transconductance as y21 - y12 of the
resulting two-port, since the rest of the loop is reciprocal. That arithmetic lives in
`tb/return_ratio.inc`, and `tests/test_return_ratio.py` checks it against a toy loop whose margin is
computed from its admittance matrix.

## CPU time and current

One `whole` run at tt with a Q of 12 (280 us with the FSM, then steady runs of 74 us at codes 14 and 15)
took 100.1 s of CPU (81.0, 9.4 and 9.7 s) in the `.ci/run` of commit 50c98ac, against the 3-minute
budget. That whole CI run took 273 s of wall time on 8 cores.

In the same run the supply current after lock at ff was 40.5 uA with a Q of 12 (code 15) and 97.9 uA
with a Q of 4 (code 46), schematic. Finding R8 of the design review recorded 74 uA at ff with a Q of 12 and
code 15 for the DC-coupled squarer of the first cut, most of it in that squarer's first inverter.

## Departures from the architecture

| Item | Departure | Reason |
| --- | --- | --- |
| clock_squarer | The output buffer starts with a replica of the self-biased inverter, and CN sits at its input | The replica's threshold tracks the bias of Y over process, and CN holds the loop's phase margin. |
| code sweep | Each steady run starts at full code for 10 us before its kick | The bias line charges its 9.8 pF capacitor in a few us after EN. |
