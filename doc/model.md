# Amplitude model

The model in `model/` predicts the swing that each code holds on any coil, the code that the
calibration locks at, and the phase noise. You use it for records that are too long for transistor runs,
such as the lock against coil Q, and it is held to the transistors on the locked code at every corner.
Its parameters come from short block runs at the corner under study, made by the same bench that uses
them, so a model figure always belongs to one corner and one netlist.

## Equations

The core (array with the detector and squarer loading the coil) gives the coil a describing-function
conductance

    G(code, A) = code * I_unit * F(A / V_knee) / A

where A is the differential peak swing and F(x) is the fundamental of tanh(x sin theta), which tends to
x for a small swing and to 4/pi for a large one. At a small swing this is the pair's small-signal
conductance, code * I_unit / V_knee, and at a large one the switched current, (4/pi) code I_unit / A.
I_unit and V_knee are fitted at two codes (16 and 40) and carried along the code axis on a straight
line.

The steady swing of a code solves G(code, A) = 1/Rp. A code trips when its steady swing exceeds the trip
amplitude, which is the swing at which the detector's margin (DET less the comparator's threshold node)
crosses zero. The search is the FSM's own: six trials from the MSB, a trial that does not trip adds its
bit, and the lock is the result plus 2, at most 63. The swing's envelope follows

    dA/dt = A (G(code, A) - 1/Rp) / 2C

which gives the settling times of the FSM testbench's tank. The phase noise is Leeson's

    L(df) = 10 log10(2 F k T / Ps (1 + (f0 / (2 Q df))^2)),  Ps = A^2 / (2 Rp)

with F from `.noise` and A the model's locked swing.

## Block runs

Every run uses `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`, so the array is its extracted layout.

| Run | Circuit | What it gives | CPU at tt (`make records`, 51390ca) |
| --- | --- | --- | --- |
| `array_code_16`, `array_code_40` | Whole core with the code held, its swing ramped from 120 to 650 mV over 29 us by a stepped coil loss, 0 V meters between core and coil | G and supply current for every period, from the power the core gives the coil | 26 s, 27 s |
| `detector_code_16`, `detector_code_40` | Bias tree, detector and comparator wired as in the core, fed with one period of the array run's own COILP and COILN at each of eight swings (130 to 370 mV), 15 us each | Detector margin and COMP at the end of each level | 12 s, 10 s |
| `noise_code_N` (whole bench, Q of 12) | Core at the model's lock code on the coil, `.noise` at its balanced operating point on the Sparse solver, with a res_high_po beside it | F, and the resistor's noise against 4kTR | 5 s |

Where a corner's array is stronger than the ramp's aim, the array run starts above the lowest levels, and
the detector run replays only the levels that some period of the array run reaches within 5%. At tt, ss
and ff every level is reached. At the fast hot crossing with the passives high, code 40 keeps seven.

The detector is never fed a symmetric sine. It sees the array's own waveform, with the lower node near
one PMOS VSG under VDD and the 2 MHz common-mode ripple, replayed as a Fourier series of 12 harmonics.
COMP must agree with the sign of the margin at every level beyond 1 mV, or the run fails. No result is
kept between benches, so `whole` and `model` each make their own block runs.

## Fitted parameters

From `make records` on commit 51390ca (model block runs, extracted array).

| Corner | I_unit (uA), code 16 and 40 | V_knee (mV) | Trip (mV) | Supply at code 16 and 40 (uA) | Worst fit error |
| --- | --- | --- | --- | --- | --- |
| tt | 1.992, 1.994 | 122.1, 121.3 | 218.5, 218.8 | 40.7, 88.4 | 1.0 % |
| ss | 1.935, 1.964 | 100.9, 104.1 | 241.6, 242.3 | 38.1, 82.9 | 1.8 % |
| ff | 2.034, 2.050 | 148.5, 149.1 | 175.1, 176.0 | 43.9, 93.5 | 1.0 % |

## Lock against coil Q

From the same `make records` run (model). Rp is 7.52 and 2.50 kOhm at a Q of 12 and 4, and
Q x 626.7 Ohm elsewhere. The supply current includes IREF.

| Q | tt code, swing (mV), supply (uA) | ss | ff |
| --- | --- | --- | --- |
| 2.5 | 63 saturated, 211.8, 134.2 | 63 saturated, 221.7, 125.8 | 62, 184.2, 139.0 |
| 3 | 55, 226.5, 118.3 | 58, 251.8, 116.5 | 52, 185.8, 118.4 |
| 4 | 42, 230.9, 92.4 | 44, 253.0, 90.3 | 40, 193.6, 93.5 |
| 6 | 28, 231.1, 64.6 | 30, 259.2, 64.2 | 27, 198.4, 66.6 |
| 8 | 22, 246.4, 52.7 | 23, 265.3, 51.2 | 21, 212.0, 54.2 |
| 12 | 15, 253.7, 38.7 | 16, 278.0, 38.1 | 14, 211.3, 39.7 |
| 20 | 10, 290.5, 28.8 | 10, 290.6, 26.9 | 9, 237.7, 29.4 |
| 30 | 7, 308.3, 22.8 | 7, 306.7, 21.3 | 7, 299.0, 25.2 |

Note that one LSB grows with Q, because fewer units hold the swing. The lock holds the swing within the
specification's 150 to 320 mV from a Q of 2.6 to 30 at tt, 2.45 to 30 at ff and 2.7 to 24.2 at ss, on a
grid of 0.05 in Q. At ss the swing first passes 320 mV at a Q of 24.25 (320.6 mV) and peaks at 337 mV at
a Q of 28.55, where code 6 misses the trip by 0.1 mV, so code 7 (290 mV) is the lowest tripping code
and the lock is code 8. Below a Q of 2.55 at tt (2.68 at ss, 2.41 at
ff) even full code holds less than the trip, and SATURATED is asserted.

The search's margin is the steady swing less the trip at each code. In the same run the smallest margin
on either side of the trip was 4.1 and -4.0 mV at tt (Q of 4), 3.3 and -4.0 mV at ss (Q of 4) and 7.5
and -3.0 mV at ff (Q of 4). `build/records/search_margins.csv` holds every code.

## Limits of the model

- The fit covers swings of 140 to 580 mV. Below it a code is taken not to oscillate, and above it the
  swing is reported as above the fit. Both only matter far from the trip.
- The nominal figures take the trip without mismatch. `make window` moves every code's trip by the
  3 sigma of the trip's spread at its corner (`doc/corners.md`) and locks again, which gives the locked
  swing's window over mismatch.
- The comparator's own offset is taken as zero. The detector runs show COMP switching within 1 mV of a
  zero margin at every corner (CI run of 51390ca).
- F is taken at the balanced operating point, where the array's small-signal conductance is about twice
  the 1/Rp it supplies while oscillating, so F (3.22 at tt, Q of 12, in the CI run of 51390ca) is an
  upper estimate. The noise of
  the tail mirrors is common mode at that point and is not seen, and flicker noise converted by the
  switching pair is not modelled. ngspice has no periodic noise analysis, so the phase noise is a model
  estimate from `.noise` wherever it is shown.

## Running it

| Command | Result |
| --- | --- |
| `make model CORNER=ss` | The `model` bench at one corner, into `build/model/ss` |
| `make records` | The bench at tt, ss and ff side by side, then `build/records/lock_against_q.csv` and `search_margins.csv` |
| `make tank-table` | The bench at tt, then `tb/tank_table.svh` for the FSM testbench |
| `make window` | The bench at every corner and crossing, then `build/window/window.csv`, the locked swing at the trip's mean and 3 sigma (run `make offset` first) |
