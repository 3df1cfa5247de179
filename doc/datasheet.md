# phetank datasheet

phetank is a self-calibrating LC oscillator macro on SKY130 for inductive proximity and eddy-current
sensors. It drives an off-chip coil near 1.0 MHz through a complementary cross-coupled negative-gm array
of six binary segments (1 to 32 units of 1.75 uA). At every enable it searches the array for the smallest
code whose differential peak swing stays above the comparator's trip (218 mV at the typical corner, model),
then adds one LSB and holds that code. The supply current therefore follows the coil's loss: 38.9 uA
with a coil Q of 12 and 92.6 uA with a Q of 4 at the typical corner (transistors with the extracted
array, CI run of 51390ca). A squared copy of the oscillation leaves on CLKOUT.

## Using the macro

1. Hold EN low while VDD comes up. EN low is the calibration FSM's only reset, and it also cuts every
   bias, so the disabled macro draws under 1 uA besides IREF.
2. Sink 2 uA into IREF from a reference of your own, and run CLK at 1 MHz.
3. Raise EN. The oscillation builds at full code, the FSM searches and LOCKED rises 235 CLK
   periods after EN. CODE then holds the code in use.
4. Read SATURATED with LOCKED. It is high only when not even full code kept the swing above the trip,
   which means a coil lossier than the macro can hold (below a Q of 2.4 to 2.7 by corner, from the
   model's records of 51390ca).
5. Drop EN to stop the oscillator, and raise it again to repeat the calibration, for example after the
   coil's loss has changed. EN may fall at any time and the outputs return at once to CODE = 63,
   LOCKED and SATURATED low.

![Calibration sequence](calibration_tt_q12.png)

The calibration starts at full code for 30 clocks and then runs six trials, one for each bit from the
MSB. Each trial opens with 2 clocks at full code, so the swing always approaches the trial code's steady
swing from above, and holds the trial code for 28 clocks. The comparator is sampled on the last 8 clocks,
and a trial passes only if every sample is high. After the last trial and one more kick the lock code is
applied, and LOCKED rises 21 clocks later.

| Phase | CLK periods | Ends after EN |
| --- | --- | --- |
| Reset release | 2 | 2 us |
| Start at full code | 30 | 32 us |
| Six trials of 2 + 28 | 180 | 212 us |
| Kick, lock code and settling | 2 + 21 | 235 us |

Note that six trials cannot try code 0, so a coil whose lowest tripping code is 0 or 1 locks at code 2.

## Ports

| Port | Direction | Description |
| --- | --- | --- |
| VDD, VSS | supply | 1.62 to 1.98 V |
| COILP, COILN | analog | Coil terminals, each with its pad's 3 pF |
| IREF | input | 2 uA reference current, sunk by the macro |
| EN | input | High enables. Low resets the FSM and cuts every bias |
| CLK | input | 1 MHz calibration clock |
| CLKOUT | output | Squared oscillator clock, rail to rail |
| CODE[5:0] | output | Negative-gm code in use |
| LOCKED | output | The search is done and the swing has settled at CODE |
| SATURATED | output | Not even full code kept the comparator tripped |

## Operating conditions

| Parameter | Range |
| --- | --- |
| Supply | 1.62 to 1.98 V |
| Temperature | -40 to 85 C |
| Coil | 100 uH and 250 pF, parallel loss for a Q of 4 to 12 (2.50 to 7.52 kOhm), 3 pF to ground per pad |
| IREF | 2 uA |
| CLK | 1 MHz, 5 ns edges |

The model extends the coil range (model, `make records` on commit 51390ca). At every corner the lock
holds the swing between 150 and 320 mV from a Q of 2.7 to 24. Above a Q of 24 at the slow corner one LSB
is large enough for the locked swing to pass 320 mV, up to 337 mV at a Q of 28.6 (`doc/model.md`).

## Specification

These figures come from the `signoff run signoff/phetank.toml` that `.ci/run` made on a clean clone of
commit 51390ca (its `spec/values.csv`), which the run on commit 02bc7c4 repeated exactly. Both ended
SIGNOFF PASS. The source column says what made each
figure: transistors are the whole circuit in ngspice with gm_array as its extracted layout (capacitance
only) and the other four blocks as schematics with estimated wire loads, the model is `model/` fitted to
block runs at the same corner, and the FSM rows come from its RTL and its routed layout.

| Row | Limit | Result | Worst case | Source |
| --- | --- | --- | --- | --- |
| Enable to lock | at most 300 us | 234.4 us | every corner and coil | transistors |
| Locked swing, 2 mismatch samples | 150 to 320 mV | 202.4 to 311.5 mV | ss, Q of 12, sample 1 | transistors |
| Lock code against a code sweep | within 1 LSB | 0 LSB | every corner and coil | transistors |
| Frequency against coil and pads | within 1 % | -0.06 to -0.22 % | ff, Q of 4 | transistors |
| CLKOUT duty cycle, 2 mismatch samples | 40 to 60 % | 48.6 to 52.6 % | ss, Q of 12, sample 2 | transistors |
| Supply current, tt, Q of 12 | at most 80 uA | 38.9 uA | | transistors |
| Model's lock code against the transistors' | within 1 LSB | 0 LSB | every corner and coil | model and transistors |
| Locks and regulates, tt and every corner | 1 | 1 | | transistors |
| Enable to first trip | at most 30 us | 5.0 to 7.8 us | tt, Q of 4 | transistors |
| Enable to a settled CLKOUT | at most 30 us | 1.3 to 5.5 us | ss, Q of 4 | transistors |
| Squarer bias loop phase margin | at least 45 deg | 68.2 to 92.1 deg | ff | schematic |
| FSM testbench failures | 0 | 0 of 66 cases | | RTL in Icarus |
| FSM unknown outputs after reset | 0 | 0 | | RTL in Icarus |
| FSM route violations | 0 | 0 | | routed layout |
| FSM setup and hold slack, slow and fast, 5 % derate | at least 0 ns | 797.56 and 0.10 ns | hold at the fast corner | routed layout |
| Disabled current, IREF not counted | at most 1 uA | 0.013 to 0.331 uA | ff | transistors |
| Model's locked swing, Q of 4 | 150 to 320 mV | 193.6 to 253.0 mV | ff low, ss high | model |
| Phase noise at 10 kHz, Q of 12 (stretch) | at most -120 dBc/Hz | -130.7 to -127.6 dBc/Hz | ff | model estimate from `.noise` |
| Supply current, Q of 4, ss at 85 C (stretch) | at most 120 uA | 103.8 uA | | transistors |
| Array area (stretch) | reported | 10831 um2 | | extracted layout |

The rows of the disabled current and of the model's locked swing are this project's own. Stretch rows
are printed and gate nothing.

## Swing against code and coil Q

The plots are drawn by `doc/plots.py` (`make plots`) from the CI run of commit 51390ca, and the layout
picture by `doc/layout_png.py` from the GDS that `make layout` draws.

![Swing against code](swing_against_code.png)

The model's lines come from block runs at each corner and the points from the whole bench's steady runs
at codes near the lock. The dotted lines are the trip amplitudes.

![Lock against coil Q](lock_against_q.png)

## Phase noise

![Leeson estimate](leeson_q12.png)

ngspice has no periodic noise analysis, so this is a model estimate: Leeson's equation with the noise
factor of the array at the lock code from `.noise` at its balanced operating point. That F is an upper
estimate (`doc/model.md`).

## Area and current by block

The currents come from the design run `signoff sim tb/design.toml currents --corner tt --at coil_q=12`
on commit 4e1313c, which holds the lock code 15 on the coil of Q 12 and meters each block's VDD
(transistors, extracted array). The FSM is not in that run, because it runs in Icarus, so its current is
the stock flow's power report at the slow corner of the same CI run.

| Block | Area | Budget | Current at tt, Q of 12, code 15 |
| --- | --- | --- | --- |
| gm_array | 10831 um2, drawn | 30 uA at code 17 | 30.04 uA |
| bias_tree | not drawn | 2 uA | 2.02 uA |
| peak_detector | not drawn | 0.5 uA | 1.02 uA |
| comparator | not drawn | 2 uA | 2.02 uA |
| clock_squarer | not drawn | 3 uA | 1.84 uA |
| Code and COMP buffers | kit cells | | 0.00004 uA |
| IREF and the bench's 100 MOhm shunt | | 2 uA | 2.02 uA |
| Total from VDD | | about 40 uA | 38.95 uA |
| cal_fsm (not in the total) | 2188 um2 of cells, 80 x 80 um die | 0.5 uA | 3.68 uW, 2.3 uA, flow estimate at the slow corner (1.60 V, 100 C) |

The detector draws twice its budget, because its REF branch carries 0.75 uA so that the 0.25 uA threshold
current into REF leaves REF's follower at DET's current. The FSM's estimate is four to five times its budget, and 40 % of it is
leakage at 100 C.

![Drawn array](gm_array_layout.png)

The array is drawn as common-centroid unit rows with dummy rings (`layout/gm_array.tcl`), 10831 um2 with
144 dummy devices. The other blocks are not drawn yet.
