# Calibration logic

`rtl/cal_fsm.sv` runs the calibration described in the datasheet. This page covers how it is verified
and put through the stock flow.

## Testbench

`tb/fsm_bench.sv` runs the RTL in Icarus against a behavioural tank and comparator. The tank's swing
moves towards each code's steady swing with that code's settling time, both from `tb/tank_table.svh`,
which `make tank-table` writes from the model at tt with a Q of 12. The settling time is the time that
the model's envelope equation takes to cover 1 - 1/e of the way from the swing that a kick leaves. The
comparator trips when the swing exceeds the table's trip amplitude and answers 850 ns later, the
transistor comparator's delay at a few mV of overdrive.

Each search case moves the table's curve along the code axis, so that its lowest tripping code takes
every value from 0 to 63, and one more case trips at no code. Every case checks the lock code, the lock
time of 235 clocks after EN, SATURATED, and that the outputs hold for 20 clocks after LOCKED. An EN drop
in the middle of trial 3 must return the outputs to their reset values at once and restart the search.
The reset test holds EN low from time zero, with CLK still unknown, and counts unknown outputs.

| Figure | Meaning | Result (CI run of 51390ca) |
| --- | --- | --- |
| failures | Checks that failed | 0 |
| cases | Searches run, with the restart after the EN drop | 66 |
| unknown_outputs | Unknown CODE, LOCKED or SATURATED bits after reset | 0 |

Note that six trials never try code 0, so a lowest tripping code of 0 locks at code 2, as one of 1 does.
The testbench expects this.

The planted fault `tests/faults/saturated_from_lock_code.patch` takes SATURATED from the clamped lock
code, which raises it wrongly when the lowest tripping code is 62 or 63. The testbench fails both cases.
A mutation run outside CI, on the RTL and tank table of commit 51390ca with 17 one-line slips of the
RTL, saw 14 of them. It missed three: 7 samples instead of 8, a pass on any high sample, and a single comparator flop.
With this tank a failing trial has fallen below the trip before the sampling window opens, so the
window's width and the synchroniser's depth are not verified by this testbench.

## Stock flow

`flow/run_flow.py` puts the RTL through OpenROAD-flow-scripts for sky130hd with `flow/config.mk` and
`flow/constraint.sdc`, and reads its figures from the flow's own reports.

| Setting | Value |
| --- | --- |
| Clock | 1000 ns on CLK, 0.2 ns setup and 0.05 ns hold uncertainty |
| Input and output delays | 200 ns maximum, 0 minimum |
| Corners | slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V), timed and repaired together |
| Derate | 1.05 late, 0.95 early |
| Floorplan | 80 x 80 um die, 46 % utilisation, hold margin 0.1 ns |

| Figure | Result (CI run of 51390ca) |
| --- | --- |
| route_violations | 0 |
| setup_slack_ns | 797.56 |
| hold_slack_ns | 0.10, a removal check at the fast corner |

LVS of the routed FSM is skipped, because the flow's `make lvs` fails as installed. EN and COMP are
asynchronous but are timed here as ordinary inputs with input delays, which is pessimistic for hold.
The flow's power report gives 3.68 uW at the slow corner, against the 0.5 uA budget.
