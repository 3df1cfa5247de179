# phetank

phetank is a self-calibrating LC oscillator macro on SKY130 for inductive proximity and eddy-current
sensor chips. It drives an off-chip coil near 1.0 MHz. At every enable a calibration FSM searches a
six-bit array of complementary cross-coupled gm segments for the smallest code that holds a 200 mV
differential peak swing, then adds one LSB and locks. The supply current therefore follows the coil's
loss instead of being sized for the worst coil.

```
            COILP ────────┬──────────────┬──────────────┬─────────── off-chip coil, 3 pF per pad
            COILN ────────┤              │              │
                    ┌─────┴─────┐  ┌─────┴─────┐  ┌─────┴──────┐
  CODE[5:0] ───────►│ gm_array  │  │ peak_     │  │ clock_     ├──► CLKOUT
                    │ 6 binary  │  │ detector  │  │ squarer    │
                    │ segments  │  └─────┬─────┘  └────────────┘
                    └─────▲─────┘        │ DET, REF
                          │ NBIAS_ARRAY  ┌──┴─────────┐
  IREF ──► bias_tree ─────┴─────────────►│ comparator ├──► COMP ──► cal_fsm ──► CODE[5:0], LOCKED, SATURATED
  EN ────► (all blocks)                  └────────────┘                ▲
  CLK (1 MHz) ─────────────────────────────────────────────────────────┘
```

## Results

These rows come from the `signoff run signoff/phetank.toml` that `.ci/run` made on a clean clone of
commit 4b5989f, over the tt, ss and ff corners, coil Q of 4 and 12 and two mismatch samples a corner. In
every run gm_array, bias_tree, peak_detector and comparator are their extracted layouts (capacitance
only), and the clock squarer is its schematic. signoff labels such rows "schematic" because one leaf has
no layout, so this table says "extracted array and sensing path". Every row is met, every configuration
ended SIGNOFF PASS, and each of the five planted faults of `signoff/phetank.toml` was caught.

| Row | Result | Source | Status |
| --- | --- | --- | --- |
| works_typical | 1 at tt, Q of 4 and 12 | extracted array and sensing path | met |
| works_every_corner | 1 at every corner and coil | extracted array and sensing path | met |
| lock_time | 234.4 us | extracted array and sensing path | met |
| amplitude | 188.8 to 254.3 mV, lowest at ff, Q of 4, sample 2 | extracted array and sensing path | met |
| lock_code | -1 to 0 LSB, -1 at ff, Q of 12 | extracted array and sensing path | met |
| frequency | -0.11 to -0.25 % | extracted array and sensing path | met |
| duty_cycle | 47.8 to 50.1 %, worst at ss, Q of 4, sample 1 | extracted array and sensing path | met |
| supply_current | 39.1 uA at tt, Q of 12 | extracted array and sensing path | met |
| model_code | 0 to 1 LSB, 1 at ff, Q of 12 | model against extracted array and sensing path | met |
| startup | 4.9 to 11.6 us, worst at tt, Q of 4 | extracted array and sensing path | met |
| clock_startup | 2.3 to 6.5 us, worst at ss, Q of 4 | extracted array and sensing path | met |
| squarer_stability | 68.3 deg at ff, 92.1 at ss | schematic | met |
| fsm_bench, fsm_cases, fsm_reset | 0 failures in 112 cases, 0 unknown outputs | RTL in Icarus | met |
| fsm_route, fsm_setup, fsm_hold | 0 violations, 9.16 ns setup and 0.11 ns hold slack | routed logic, slow and fast corners | met |
| disabled_current (own row) | 0.021 to 0.344 uA, worst at ff | extracted array and sensing path | met |
| model_amplitude (own row) | 199.5 to 237.2 mV | model | met |
| tail_gate_lag (own row) | 0.007 to 0.108 mV, worst at ss, Q of 12, sample 2 | extracted array and sensing path | met |
| trip_spread (own row) | 1.378 mV sigma at the comparator input, 10 samples at tt | extracted sensing path | met |
| phase_noise (stretch) | -130.1 to -128.2 dBc/Hz, worst at ff | model estimate from `.noise` | met |
| current_lossy_coil (stretch) | 101.9 uA at ss, 85 C, Q of 4 | extracted array and sensing path | met |
| array_area (stretch) | 8754 um2 | extracted layout | measured |

The clock start-up figure holds where no trial lets the swing collapse; use CLKOUT as a clock from
LOCKED on (`doc/datasheet.md`).

In the same CI run `signoff/gm_array.toml`, `signoff/bias_tree.toml`, `signoff/peak_detector.toml` and
`signoff/comparator.toml` end SIGNOFF PASS, each with zero DRC errors, an LVS match and its own row met at
every corner on the extracted block (the array's swing at full code reads 333.9, 329.6 and 325.7 mV at
tt, ss and ff). `signoff/crossings.toml` ends SIGNOFF PASS with the locked swing at the two tightest
crossings (270.3 to 294.8 mV fast and hot with the passives high at a Q of 12, 175.0 to 182.1 mV slow and
cold with the passives low at a Q of 4, two samples each) and the tail gates within 0.046 to 0.060 mV of
NBIAS_ARRAY at the slow one. The planted faults (an ITH pull-down, ITH drawn with small units, a short
REF bleed, SATURATED taken from the lock code, FVALID kept at an abort, swapped gate straps in the array's
layout and swapped bleed drains in the detector's layout) are each caught. `signoff/modes.toml` ends
SIGNOFF PASS with its rows at tt: a restart from the held code locks in 39.5 us, tracking takes two
up-steps after the coil's Q falls from 12 to 9.5 and holds 215.3 to 215.6 mV, and the counter reads
FCOUNT within 0.43 counts of its own CLKOUT periods.

Eight items stand in `signoff/pending`, each with its best figure: the logic's converting current and
flop count, the restart's build, which ends on the sensing path's start, the trip's 3 sigma at ss and at
the fast hot crossing, the CPU of a whole run and of the spec stage, the squarer and the core's assembly,
which are not drawn yet, and the offset deck, whose drive stands in for the array and tank. In this CI
run one whole run at tt with a Q of 12 took 1129.3 s of CPU against 480 s, the spec stage of
`signoff/phetank.toml` 18678 s against 3 hours, and `make check` 4710 s of wall time on 8 cores against
30 minutes. `doc/datasheet.md` is the user guide with these figures, `doc/model.md` the model,
`doc/logic.md` the FSM's testbench and flow, and `doc/corners.md` the offset, crossing, sweep, tail-gate
and CPU runs.

## Set up and run

You need the tools of this machine's image on your PATH (xschem, Magic, ngspice 45, Icarus Verilog,
Yosys, OpenROAD, KLayout), OpenROAD-flow-scripts under `FLOW_HOME`, the sky130A PDK under `PDK_ROOT`,
Python 3 with numpy, scipy and pytest (matplotlib for `make plots`), and the sign-off command `signoff`. Only a run whose last line reads SIGNOFF PASS is signed off; SIGNOFF OPEN
means that everything that failed is listed in `signoff/pending`.

Build the netlists and the FSM, then run the whole circuit once at the typical corner:

```
make whole CORNER=tt Q=12
```

Other design runs, outside CI, use `tb/design.toml`:

| Target | Runs |
| --- | --- |
| `make layout` | Draws gm_array, bias_tree, peak_detector and comparator into `build/gds/` with Magic |
| `make trials CORNER=ss Q=12` | Each calibration trial's margin against the steady margin at its code |
| `make offset` | Trip of detector, comparator and bias tree over 30 mismatch samples at tt, ss, ff and both crossings |
| `make crossings` | Each block's shortest bench at the two crossings, side by side (`JOBS=4`) |
| `make crossing-samples` | The whole circuit at both crossings and both coils, five mismatch samples each |
| `make sweeps` | The whole circuit with its code sweep on two mismatch samples at each corner and coil |
| `make crossing-sweeps` | The same at the slow cold crossing with the passives low, Q of 4 |
| `make gates` | The array's tail gates against NBIAS_ARRAY in a trial after the kick, 30 mismatch samples at ss (Q of 12) and at the slow cold crossing (Q of 4) |
| `make window` | The model at every corner and crossing, then its locked swing at the trip's mean and 3 sigma (after `make offset`) |
| `make model CORNER=ss` | The model's block runs and figures at one corner |
| `make records` | The model at tt, ss and ff, then its lock against coil Q and its search margins in `build/records` |
| `make tank-table` | The model at tt, then `tb/tank_table.svh`, the FSM testbench's tank |
| `make fsm-bench` | The FSM's self-checking testbench in Icarus |
| `make flow` | The logic through the stock OpenROAD flow for sky130hd, into `build/flow`, with its timing by clock domain and its power by burst phase |
| `make modes` | The restart, tracking and counter benches of `signoff/modes.toml` on transistors at tt |
| `make restart-slow` | The restart bench at ss with a Q of 4 |
| `make plots RUN=... RUN_NAME=...` | The datasheet's plots from a sign-off run's folder |
| `signoff sim tb/design.toml currents --corner tt --at coil_q=12` | Supply current by block at code 15 |

Build everything, run the tests and sign off every configuration (this is what CI runs):

```
make check
```

## Ports

| Port | Direction | Description |
| --- | --- | --- |
| VDD, VSS | supply | 1.62 to 1.98 V |
| COILP, COILN | analog | Coil terminals |
| IREF | input | 2 uA reference current sunk by the macro |
| EN | input | High enables. Low resets the FSM and cuts every bias. Hold EN low while the supply comes up, because EN low is the FSM's only reset |
| CLK | input | 1 MHz calibration clock |
| CLKOUT | output | Squared oscillator clock |
| CODE[5:0] | output | Negative-gm code in use |
| LOCKED | output | The search is done and the swing has settled at CODE |
| SATURATED | output | Not even full code kept the comparator tripped |
| RUN | input | With EN high, low stops the oscillator and keeps the held code; high restarts from it. Tie high if unused |
| MODE[1:0] | input | 00 search once and hold (the specification's behaviour), 01 switch, 10 tracking, 11 manual |
| CODE_IN[5:0] | input | Code held in manual mode |
| DETECT | output | The swing has fallen below the trip, in modes 01 and 11 |
| FREF | input | Frequency counter's reference, 1 to 50 MHz; tie it to CLK if you have no faster clock |
| NPER[4:0] | input | Conversion length, 2^NPER oscillator periods, 2 to 16 |
| FCOUNT[23:0] | output | FREF periods over the last completed conversion, 2^24 - 1 after a time-out |
| FVALID | output | FCOUNT holds a completed conversion of the present lock |
| DRDY | output | Toggles at every completed conversion |

## Layout of the repository

| Folder | Contents |
| --- | --- |
| `xschem/` | Leaf schematics: gm_array, bias_tree, peak_detector, comparator, clock_squarer |
| `spice/` | `phetank_core`, which joins the leaves, and the FSM's d_cosim fragment |
| `layout/` | Magic scripts that draw gm_array, bias_tree, peak_detector and comparator |
| `rtl/` | Calibration logic in SystemVerilog: the FSM with its modes, the frequency counter and the clock gate |
| `model/` | Python model of swing against code, coil Q and corner, its block runs, records and the FSM testbench's tank table |
| `flow/` | The FSM's stock-flow script, its configuration and constraints |
| `tb/` | Benches, their measurement code and `design.toml`, the configuration of the design runs outside CI |
| `signoff/` | Sign-off configuration, the locked limits and the pending list |
| `tests/` | Tests of the measurement code, with their inputs in `tests/cases/`, and the planted faults in `tests/faults/` |
| `doc/` | Datasheet and its plots, design notes, the model's guide, the design review and the design failures met on the way |
