# Corners, mismatch and the drawn sensing path

This page records the design runs behind the corners: the trip's spread over mismatch, the locked swing
at the crossings, the code sweep under mismatch, the drawn blocks and the CPU that a run costs. Each table
names the run that made it and whether its blocks were schematics or extracted layouts. The clock squarer
is always its schematic.

## What changed with the matched sensing path

| Block | Change | Reason |
| --- | --- | --- |
| bias_tree | NMOS input units of 2/20 in place of 1/4, and a threshold master of its own (MPR0, MPR1 on PBT) whose 2/20 units feed IDET and ITH. The master on PB keeps its 1/2 units for the array, kick and squarer branches. 2.25 uA in all | ITH across RTH sets the trip. Its sigma was 6.3% of 0.25 uA with the small units near weak inversion and is 1.1% now (30 seeds at tt, tree alone). The 2 pF of the matched gates stays off PB, so the array's bias still settles in 1.2 to 4.4 us |
| peak_detector | Followers MFP, MFN and MFR of 8/20 (160 um2) in place of 4/20 | The followers' threshold mismatch goes straight into DET less REF |
| comparator | Input pair of 300/0.7 in place of 300/0.35, first-stage mirrors of 2/16 in place of 1.5/12, RTH of 270 um in place of 286 um | Offset, and the trip moved about 8 mV lower so that both crossings keep equal room. RTH is drawn in ten segments whose contact heads add about 9 kOhm |
| gm_array | Dummies at the row ends alone, no dummy rows above and below the blocks: 289 devices in place of 399 | CPU of every whole run |
| tb/whole.py | KLU named in every deck but the `.noise` one | This ngspice took Sparse when no solver was named (`failures/whole_on_sparse.md`) |
| tb/offset.sp | The real bias tree in place of ideal IDET, ICMP and ITH, a drive from 300 to 100 mV, and the gain read just before the trip | `failures/offset_ideal_tree.md`, `failures/offset_ramp_floor.md`, `failures/offset_gain_at_ramp_start.md` |

## Array in wider fingers

Commit a0cf008 redraws the array to cut the CPU of every whole run. The NMOS pair is drawn in fingers
of 12 um, 32 a side where there were 63 units of 6 um, and the PMOS pair in 15 fingers of 25.2 um a side
in one row where there were 21 of 18 um in two. The tails keep their 63 units of 2/2, because they set
the segments' weights, and their dummy devices. The pair rows end in a dummy poly stripe, which is no
device. The extracted array holds 199 devices in place of 289. Segment 0's pair is one 12 um finger, twice
its share of W, which moves nothing at its weak-inversion current.

| Figure | tt, Q of 4 | tt, Q of 12 | ss, Q of 4 | ss, Q of 12 | ff, Q of 4 | ff, Q of 12 |
| --- | --- | --- | --- | --- | --- | --- |
| Lock code, before and after | 42, 42 | 15, 15 | 42, 42 | 15, 15 | 41, 41 | 14, 14 |
| Locked swing before (mV) | 228.62 | 254.29 | 235.14 | 255.88 | 201.53 | 216.14 |
| Locked swing after (mV) | 228.26 | 253.97 | 235.08 | 255.87 | 199.72 | 214.74 |
| Frequency error before (%) | -0.234 | -0.161 | -0.157 | -0.077 | -0.254 | -0.225 |
| Frequency error after (%) | -0.231 | -0.159 | -0.156 | -0.075 | -0.250 | -0.223 |
| Code error after (LSB) | 0 | 0 | 0 | 0 | 0 | -1 |
| Calibration run after (s of CPU) | 733.1 | 793.4 | 698.5 | 730.9 | 747.7 | 810.7 |

"Before" is the `.ci/run` of commit 5f21244 and "after" the design run `signoff sim signoff/phetank.toml
whole --corner tt,ss,ff --at coil_q=4,12` on commit a0cf008, six runs side by side, both with the array
and the sensing path extracted. The code sweep, the model's lock code, start-up, duty cycle and supply
current moved no row's figure by more than 0.03 uA, 0.1 us or 0.1 %. Its mismatch samples were stopped
after the six nominal runs, to leave the machine to the crossing runs, so CI is the first to run them.
The array's own row reads 334.0, 337.3 and 325.4 mV at tt, ss and ff (`signoff run
signoff/gm_array.toml`, commit a0cf008), against 334.3, 338.1 and 326.4 mV before.

The planted fault `tests/faults/ref_bleed_short.patch` moves with it. On a copy of commit a0cf008 with the
patch applied, `signoff sim signoff/phetank.toml model --corner tt,ss,ff` gives the model's locked swing
at a Q of 4 as 318.7 (tt), 316.1 (ss) and 320.8 mV (ff), so model_amplitude fails at ff by 0.8 mV and
the fault is caught again; in the CI run of commit 5f21244 it read 313.8 to 318.9 mV and was a listed miss.

## Trip over mismatch

`make offset` (`signoff sim tb/design.toml offset`) runs the bias tree, detector and comparator on a
tank-shaped drive whose swing falls at 2 mV/us through the trip, over 30 fixed-seed samples a corner. The
lower coil node sits at 1.2 V at every corner. The three blocks were extracted (commit 940d31c; signoff
labels the rows "schematic" because the kit's output buffer has no layout). The trip is referred to the
comparator input through each sample's own detector gain, read between 6 and 1 us before its trip.

| Corner | Sigma at the input (mV) | 3 sigma (mV) | Sigma of the trip swing (mV) | Detector gain | Trip swing (mV) |
| --- | --- | --- | --- | --- | --- |
| tt, 1.8 V, 27 C | 1.652 | 4.96 | 5.09 | 0.327 to 0.355 | 178.5 to 200.4 |
| ss, 1.62 V, -40 C | 1.926 | 5.78 | 5.06 | 0.376 to 0.397 | 185.7 to 206.9 |
| ff, 1.98 V, 85 C | 1.463 | 4.39 | 6.16 | 0.265 to 0.302 | 154.5 to 180.3 |
| ss, -40 C, 1.62 V, passives low | 1.423 | 4.27 | 5.71 | 0.303 to 0.337 | 138.5 to 163.1 |
| ff, 85 C, 1.62 V, passives high | 2.034 | 6.10 | 5.28 | 0.353 to 0.375 | 217.1 to 238.0 |

The combined 3 sigma is within 5 mV at the comparator input at tt, at ff and at the slow crossing. It is
missed at ss (5.78 mV) and at the fast hot crossing (6.10 mV), where the detector's gain is highest, so
the same spread of swing weighs more at the input. In swing, which is what the amplitude rows see, 3 sigma
is 13.2 to 18.5 mV at every corner and crossing, inside the 21.7 mV that the amplitude budget allows.
Row trip_spread holds the sigma in CI over 10 samples at tt. The ss miss stands in `signoff/pending`.

These sizes were the third attempt. With the matched tree and the first detector and comparator, tt read
1.86 mV. Larger followers alone gave 1.71 mV, the comparator pair of 300/0.7 with them 1.67 mV, mirrors of
3/20 1.53 mV (with 1.25 us of delay at ss, too slow for the drawn comparator's own row), and mirrors of
2/16 1.58 mV, all on schematics at tt (`build/scratch` runs of `tb/offset.sp`). With ideal bias currents the
detector and comparator alone gave 1.29 mV, so the tree adds about 0.8 mV. A threshold master with a
200 um cascode resistor in place of 600 um, which gives MNMC1 more room at ss, left ss unchanged (1.79
against 1.79 mV, schematic).

## Locked swing over the trip's spread

`make window` fits the model at every corner and crossing (`signoff sim tb/design.toml model`, extracted
array and sensing path, on commit 940d31c and, for the fast hot crossing, which needs the reachable
levels of `model/block_runs.py`, on commit db47053), and then locks it with each code's trip moved by
3 sigma of the offset run above, either way (`model/trip_window.py`).

| Corner | Q | Sigma (mV) | Trip at -3, 0, +3 sigma (mV) | Lock code | Locked swing (mV) |
| --- | --- | --- | --- | --- | --- |
| tt | 4 | 1.652 | 198.4, 214.5, 229.7 | 40, 42, 43 | 214.0, 230.1, 237.9 |
| tt | 12 | 1.652 | 198.5, 214.7, 230.1 | 14, 15, 16 | 229.9, 253.1, 275.5 |
| ss | 4 | 1.926 | 212.7, 229.0, 244.6 | 40, 42, 44 | 222.8, 237.7, 252.3 |
| ss | 12 | 1.926 | 212.1, 228.6, 244.4 | 14, 15, 16 | 235.9, 257.0, 277.7 |
| ff | 4 | 1.463 | 167.9, 185.9, 202.5 | 39, 41, 43 | 182.0, 202.0, 221.0 |
| ff | 12 | 1.463 | 167.4, 185.5, 202.2 | 14, 15, 15 | 210.3, 237.3, 237.3 |
| ss cold, passives low | 4 | 1.423 | 161.6, 176.4, 190.4 | 33, 35, 37 | 170.7, 187.1, 202.9 |
| ss cold, passives low | 12 | 1.423 | 160.4, 175.2, 189.1 | 12, 13, 13 | 194.1, 216.6, 216.6 |
| ff hot, passives high | 4 | 2.034 | 242.4, 261.2, 280.1 | 49, 51, 53 | 258.0, 274.3, 290.2 |
| ff hot, passives high | 12 | 2.034 | 242.2, 261.5, 280.1 | 17, 18, 19 | 273.1, 296.3, 318.8 |

Every locked swing lies within 150 to 320 mV. The window is tightest at the fast hot crossing with a Q of
12, where the trip 3 sigma high locks at 318.8 mV, and at the slow cold crossing with a Q of 4, where the
trip 3 sigma low locks at 170.7 mV. At the fast hot crossing the array runs of the model start above
130 mV, so the model leaves out its lowest detector level there (`model/bench.py`).

## Crossings with mismatch

`make crossing-samples` runs `whole` at both crossings of `tb/design.toml` with both coils and five
fixed-seed samples each, 20 runs side by side. The table is its run on commit a0cf008 (`make
crossing-samples JOBS=8`), with the array in wider fingers and the array and sensing path extracted. The
swing is the range of the half-cycle peaks after LOCKED. `signoff/crossings.toml` holds the two tightest
cases in every CI run with samples 1 and 2 of the same draw.

| Crossing, coil | Sample | Lock code | Locked swing (mV) |
| --- | --- | --- | --- |
| ss, -40 C, 1.62 V, passives low, Q of 4 | 1 | 37 | 179.3 to 179.4 |
| ss, -40 C, 1.62 V, passives low, Q of 4 | 2 | 35 | 182.9 to 183.0 |
| ss, -40 C, 1.62 V, passives low, Q of 4 | 3 | 37 | 193.2 to 193.3 |
| ss, -40 C, 1.62 V, passives low, Q of 4 | 4 | 34 | 180.7 to 180.8 |
| ss, -40 C, 1.62 V, passives low, Q of 4 | 5 | 42 | 192.4 to 192.6 |
| ss, -40 C, 1.62 V, passives low, Q of 12 | 1 | 13 | 194.0 to 196.2 |
| ss, -40 C, 1.62 V, passives low, Q of 12 | 2 | 13 | 210.2 to 212.2 |
| ss, -40 C, 1.62 V, passives low, Q of 12 | 3 | 13 | 206.6 to 208.8 |
| ss, -40 C, 1.62 V, passives low, Q of 12 | 4 | 12 | 189.4 to 192.3 |
| ss, -40 C, 1.62 V, passives low, Q of 12 | 5 | 15 | 212.9 to 214.2 |
| ff, 85 C, 1.62 V, passives high, Q of 4 | 1 | 54 | 268.6 to 268.7 |
| ff, 85 C, 1.62 V, passives high, Q of 4 | 2 | 51 | 267.9 to 268.0 |
| ff, 85 C, 1.62 V, passives high, Q of 4 | 3 | 52 | 273.0 to 273.1 |
| ff, 85 C, 1.62 V, passives high, Q of 4 | 4 | 50 | 265.7 to 265.9 |
| ff, 85 C, 1.62 V, passives high, Q of 4 | 5 | 59 | 280.6 to 280.7 |
| ff, 85 C, 1.62 V, passives high, Q of 12 | 1 | 19 | 291.3 to 293.7 |
| ff, 85 C, 1.62 V, passives high, Q of 12 | 2 | 17 | 269.4 to 272.9 |
| ff, 85 C, 1.62 V, passives high, Q of 12 | 3 | 18 | 289.8 to 292.8 |
| ff, 85 C, 1.62 V, passives high, Q of 12 | 4 | 17 | 273.1 to 276.6 |
| ff, 85 C, 1.62 V, passives high, Q of 12 | 5 | 20 | 288.7 to 291.1 |

Every locked swing lies within 150 to 320 mV. The highest, 293.7 mV, leaves 26.3 mV to the limit, and the
lowest, 179.3 mV, 29.3 mV. With a Q of 12 the swing is still falling after LOCKED: its peaks over the last
ten half cycles read 1.2 to 3.4 mV below the highest of the first ten (291.4 against 293.7 mV in sample 1
at the fast hot crossing, 189.4 against 192.3 mV in sample 4 at the slow cold one). With a Q of 4 it has
settled to 0.2 mV. COMP stays high after LOCKED in all 20 runs (whole.txt of each run, read with the peak
finder of `tb/waveform.py`).
The model's window above reaches 318.8 and 170.7 mV at the same two cases, because 3 sigma lies beyond
what five samples show.

The array's redraw changed the mismatch draw of every sample, since each kit device takes its own
numbers. Before it, the same 20 runs, made in parts on commits 940d31c, 5f21244 and fbbc06a, locked at
181.0 to 291.7 mV.

## Code sweep under mismatch

Up to commit a0cf008 the whole bench of `signoff/phetank.toml` ran `tb/whole.py --sweep`, so each of CI's
two mismatch samples at every corner and coil ran its code sweep too. The model stays nominal. The figures
come from the `.ci/run` of commit 5f21244 (extracted array and sensing path, the array before its wider
fingers). No row judges a sampled run's code, so CI's samples now leave the sweep out, as the
architecture's bench table plans, and `make sweeps` runs it on two samples at each corner and coil. The code error is the lock code less
one above the lowest tripping code.

| Corner | Q | Run | Lock code | Lowest tripping code | Code error (LSB) |
| --- | --- | --- | --- | --- | --- |
| tt | 4 | nominal | 42 | 41 | 0 |
| tt | 4 | sample 1 | 45 | 44 | 0 |
| tt | 4 | sample 2 | 41 | 40 | 0 |
| tt | 12 | nominal | 15 | 14 | 0 |
| tt | 12 | sample 1 | 16 | 15 | 0 |
| tt | 12 | sample 2 | 15 | 14 | 0 |
| ss | 4 | nominal | 42 | 41 | 0 |
| ss | 4 | sample 1 | 47 | 46 | 0 |
| ss | 4 | sample 2 | 42 | 41 | 0 |
| ss | 12 | nominal | 15 | 14 | 0 |
| ss | 12 | sample 1 | 17 | 16 | 0 |
| ss | 12 | sample 2 | 15 | 14 | 0 |
| ff | 4 | nominal | 41 | 40 | 0 |
| ff | 4 | sample 1 | 44 | 43 | 0 |
| ff | 4 | sample 2 | 40 | 39 | 0 |
| ff | 12 | nominal | 14 | 14 | -1 |
| ff | 12 | sample 1 | 16 | 15 | 0 |
| ff | 12 | sample 2 | 14 | 14 | -1 |

Every lock is within 1 LSB of one above its lowest tripping code. Two runs lock 1 LSB low, both at ff
with a Q of 12 (the nominal run and sample 2): there the last trial, at the lowest tripping code less one,
passes although that code's steady swing does not trip. The likely cause is the lag before the trial's
last sample: at a Q of 12 the swing settles from the kick with a time constant near 6 us, and the drawn
comparator takes 1.15 us at 3 mV of overdrive at ff, where the schematic took 0.88 us before its pair and
mirrors grew.
This was not run down with `make trials`, and the lock code row, within 1 LSB, is met.
In that nominal run the swing was still falling when LOCKED rose: its half-cycle peaks read 212.8 to
216.1 mV over the first ten after LOCKED and 209.3 mV over the last ten, with COMP high throughout, so
the amplitude row's 216.1 mV there is the start of that settling and the settled swing is 209.3 mV. Both
lie within 150 to 320 mV (whole.txt of that run, read with the peak finder of `tb/waveform.py`).

## Tail-gate switches

The minimum nfet_01v8 switches that tied each tail gate to NBIAS_ARRAY conducted only below threshold at
ss, 1.62 V and -40 C, so the gates of the large segments lagged NBIAS_ARRAY by millivolts into the
trials' sampling windows (`failures/array_switch_subthreshold.md`). They are now nfet_01v8_lvt units
of 2/0.5, one each for segments 0 to 3, two for segment 4 and four for segment 5, in a row of their own.
The largest difference of a gate that is on from NBIAS_ARRAY, over the 8 us of swing that each trial's
decision reads (from 10 to 2 us before the trial's end), is a figure of every whole run (`tail_gate_lag`,
at most 0.5 mV), and `make gates` reads it over 30 samples in a trial of code 24 after the 12 us start.
Every run here has the array and the sensing path extracted.

| Run | Before | After |
| --- | --- | --- |
| `make gates`, ss, Q of 12, 30 samples | 3.14 to 7.16 mV | 0.046 to 0.103 mV |
| `make gates`, ss, -40 C, passives low, Q of 4, 30 samples | 0.20 to 1.57 mV | 0.002 to 0.020 mV |
| Whole run, ss, Q of 12, nominal, samples 1 and 2 | | 0.108, 0.085 and 0.107 mV |
| Whole run, ss, -40 C, passives low, Q of 4, samples 1 and 2 | | 0.046 and 0.060 mV |

"Before" is the same bench on the earlier array through a copy of `tb/design.toml`. The whole runs are
`signoff sim signoff/phetank.toml whole --corner ss --at coil_q=12 --samples 2` and `make
crossing-sweeps`, both on the redrawn array.

`make crossing-sweeps` locks at codes 38 and 34 on samples 1 and 2, each one above its lowest tripping
code (37 and 33), and the same runs on the earlier array locked at 37 and 35, also with a code error of
0. On the earlier array `signoff sim tb/design.toml sweep --corner ss --at coil_q=12 --samples 6` locked
every sample at one above its lowest tripping code (15 to 18), so the project's seeds do not reproduce
the wrong searches that the slow switches were seen to cause on another draw. The row that shows the
fault is the gate's own.

The array's own row (`signoff run signoff/gm_array.toml`) reads 333.9, 329.6 and 325.7 mV at tt, ss and
ff, against 334.0, 337.3 and 325.4 mV before. The drop at ss is likely the average lift that the tails'
ripple gave the gates behind the weak switches (a mean of up to 0.90 mV in the gate bench before), which
was not checked in the array's own bench.

## Drawn sensing path

`layout/bias_tree.tcl`, `layout/peak_detector.tcl` and `layout/comparator.tcl` draw their blocks with the
kit's device generators. In the `.ci/run` of commit 5f21244 each of `signoff/bias_tree.toml`,
`signoff/peak_detector.toml` and `signoff/comparator.toml` ended SIGNOFF PASS: zero DRC errors in the
KLayout deck and in Magic's full rules, an LVS match, and its own row at tt, ss and ff on the extracted
block. The planted layout fault `tests/faults/detector_bleeds_swapped.patch`, which swaps the HOLD and
REF bleed drains, was caught by LVS. The array's line is that of the redrawn tail-gate switches
(`signoff run signoff/gm_array.toml`), which passes its configuration the same way.

| Block | Area (um2) | Wiring (fF) | Devices drawn | Dummies | Own row | tt | ss | ff |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| gm_array | 8754 | 1541 | 203 | 18, and 16 dummy poly stripes | Swing at full code, Q of 4, at least 265 mV | 333.9 | 329.6 | 325.7 |
| bias_tree | 27209 | 1250 | 83 transistors, 22 resistor segments, 1 MIM | 6 | ITH within 0.245 to 0.255 uA | 0.2498 | 0.2467 | 0.2485 |
| peak_detector | 16242 | 880 | 25 transistors, 40 resistor segments, 4 MIMs | 6 | Gain at 190 to 220 mV, at least 0.231 | 0.343 | 0.382 | 0.313 |
| comparator | 5300 | 528 | 50 transistors, 12 resistor segments, 2 MIMs | 4 | Delay at 3 mV of overdrive, at most 1.5 us | 1.12 | 1.28 | 1.15 |

In `signoff/phetank.toml`, `signoff/crossings.toml` and `tb/design.toml` these three blocks and the array
are simulated extracted in every bench, with the squarer still its schematic. The core keeps its
estimated wire loads, because each stands for a route between blocks (pads to the array and the taps of
detector and squarer, DET and REF to the comparator, NBIAS_ARRAY to the array, COMP_RAW to its buffer,
CODE to the array), which none of the block layouts holds. The routes come with the core's assembly.

Note that each resistor segment adds its contact heads. RTH is drawn in ten segments, which read about
3% high against one straight resistor, so its drawn length of 270 um gives about 279 kOhm. The detector's
divider halves are equal and its filter carries no DC current, so their segments move nothing that
matters. ITH reads 1.3% low at ss, because the threshold master's 2/20 units need about 1.29 V of VSG
at -40 C and leave MNMC1 about 25 mV, which the tree's own row still holds within 2%.

## CPU and CI time

The `.ci/run` of commit 5f21244 on a clean clone ran every configuration of `signoff/` side by side on 8
cores: `signoff/phetank.toml` on 6, `signoff/crossings.toml` on 2 and each drawn block on 1. Other design
runs shared the machine for part of that time.

| Figure | Value | Budget |
| --- | --- | --- |
| One whole run at tt, Q of 12: calibration, steady runs at codes 14 and 13, model block runs, `.noise` | 927.6 + 234.3 + 187.3 + 5.6 = 1354.8 s of CPU | 480 s |
| Slowest calibration run of the 19 | 1009.9 s (ff, Q of 12, sample 1) | |
| Spec stage of `signoff/phetank.toml`, command benches | 24088 s of CPU | 3 hours |
| `signoff/crossings.toml`, four sampled whole runs | 3517 s of CPU | |
| Each drawn block's configuration | about 1 minute of wall time | |
| `make check`, all configurations | 99 minutes of wall time | 30 minutes |

The extracted array now has 289 devices in place of 399, and the decks name KLU, which took 22% off a
steady run at code 14 (`failures/whole_on_sparse.md`). A maximum time step of 20 ns would save a further
21%, but it moved that run's frequency by 0.08%, a tenth of the frequency row's margin, so it was not
taken. The budget is still missed by a factor of 2.8, and part of that is the machine: the design of
commit 0570365, unchanged, had spent 906 s of CPU in its calibration run here when that run was stopped,
where its own CI run had taken 384.4 s.

The fourth attempt redraws the array in wider fingers (above): 199 devices in place of 289. A 30 us
steady run at code 14 on copies of the two extracted netlists, run side by side, took 37.0 s of CPU with
the new array against 53.3 s with the old one. In the design run of commit a0cf008, with six whole runs
side by side, one whole run at tt with a Q of 12 took 793.4 + 188.9 + 148.1 + 6.1 = 1136.5 s of CPU
(calibration, steady runs, model block runs, `.noise`), against 1354.8 s in the CI run above. The
sampled whole runs of CI, 12 of them, no longer run the code sweep's two steady runs each. The same
steady run took 43.9 s alone on the machine and 66.1 s beside six other runs, so a CPU figure here also
reads the machine's load. The budget is still missed, and the row stands in `signoff/pending`
(`failures/whole_cpu_budget.md`).

In the `.ci/run` of commit 4b5989f, after the tail-gate switches were redrawn, one whole run at tt with
a Q of 12 took 762.6 + 182.3 + 178.9 + 5.5 = 1129.3 s of CPU (calibration, steady runs, model block
runs, `.noise`), the spec stage of `signoff/phetank.toml` 18678 s, the four sampled whole runs of
`signoff/crossings.toml` 3049 s and `make check` 4710 s of wall time. A steady run of 40 us (the bench of
`make gates` at tt with a Q of 12) took 66.4 s on the array before that change and 60.6 s on the present
one, side by side, so the rise over the 545.1 s of commit b8874c7 is the machine's, not the array's.

## Runs before the sensing path was matched

The tables below were made on the design before the sensing path was matched and drawn, on the commits they name, with the sensing path as schematics.

### What changed since the first cut

| Block | Change | Reason |
| --- | --- | --- |
| bias_tree | Low-voltage cascoded NMOS and PMOS mirrors of single-finger units, a start-up follower on NBIAS_ARRAY, and EN switches on every output but ITH | Finding R11 and R13 |
| peak_detector | Four bleed units of 4/10 on HOLD and six on REF, and a 3.2 pF MIM from a delayed EN onto the bleeds' bias node | Finding R9 (see `failures/detector_bias_start.md`) |
| comparator | New two-stage design with an EN input, about 0.85 us at 3 mV of overdrive, and a hold that keeps its output low until about 4 us after its bias comes up | Findings R9, R10 and R13 |
| clock_squarer | EN input, which pulls the pair outputs and the inverter nodes to VDD | Finding R13 |
| cal_fsm | Unused state encodings return to the start, and the kick is 2 clocks with a 28-clock trial | Findings R12 and R10 (reviewed as R15) |
| gm_array | Drawn in Magic as a common-centroid unit array with a ring of dummies, and simulated extracted | Drawn array |

### Array headroom

`signoff sim tb/design.toml headroom --corner tt,ss,ff`, extracted array, cascoded tree:

| Corner | Tail VDS (V) | PMOS VSG (V) | NMOS VGS (V) | NBIAS_ARRAY (V) | Array current (uA) |
| --- | --- | --- | --- | --- | --- |
| tt, 1.8 V, 27 C | 0.639 | 0.622 | 0.539 | 0.684 | 124.7 |
| ss, 1.62 V, -40 C | 0.170 | 0.845 | 0.605 | 0.738 | 114.7 |
| ff, 1.98 V, 85 C | 1.121 | 0.407 | 0.452 | 0.637 | 130.4 |

The stack still closes at ss, with 20 mV above the 0.15 V that a tail needs. The tails carry 3.6 to 5.3%
more than 1.75 uA, because the NBIAS_ARRAY reference is a stack of two tail units at half the unit current
to keep the tree within its 2 uA.

### Bias tree

`signoff sim tb/design.toml tree --corner tt,ss,ff` (`tb/bias_tree.sp`, each output loaded as in its
block):

| Figure | tt | ss | ff |
| --- | --- | --- | --- |
| Tail unit current (uA) | 1.838 | 1.812 | 1.844 |
| IDET, ITH, ISQ (uA) | 0.2500 | 0.2497 | 0.2491 |
| ICMP (uA) | 0.5001 | 0.4996 | 0.4994 |
| Tree's own current (uA) | 2.005 | 2.001 | 2.037 |
| ICMP change for a 0.3 V step at its pin (%) | 0.081 | 0.082 | 0.173 |
| EN to the tail at 90% (us) | 2.79 | 4.04 | 0.76 |

### Comparator

`signoff sim tb/design.toml comparator_deck --corner tt,ss,ff` (`tb/comparator.sp`, INM at 0.6 V):

| Figure | tt | ss | ff |
| --- | --- | --- | --- |
| Delay, step to 3 mV of overdrive, rising (us) | 0.845 | 0.844 | 0.881 |
| Delay on a 1 mV/us ramp, rising and falling (us) | 0.38, 1.14 | 0.28, 1.10 | 0.56, 0.94 |
| Static offset (mV) | -0.37 | -0.39 | -0.20 |
| Supply, IBIAS included (uA) | 1.78 to 1.90 | 1.78 to 1.93 | 1.81 to 1.93 |
| INM range that trips within 3 mV (V) | 0 to 1.38 | 0 to 1.01 | 0.01 to 1.57 |

The block was designed for 0.5 us. A variant with smaller mirrors reached 0.45 us but doubled the
comparator's offset, so the slower one was kept and the calibration's kick was shortened instead.

### Trial margins

`make trials CORNER=... Q=...` runs the whole circuit with the comparator's inputs saved, then holds each
trial's code in a run of its own. It prints each trial's margin (DET less the threshold node ITH) at its
last sample against the steady margin at that code. A positive margin trips. 2-clock kick. The three
schematic columns were run before the PMOS pair was redrawn with 21 fingers (schematic nf=63 then), and
the ff column on the extracted array of commit e23d126:

| Trial | tt, Q of 12 | ss, Q of 12 | ss, Q of 4 | ff, Q of 4 (extracted) |
| --- | --- | --- | --- | --- |
| 1 | code 32: 153.5 / 151.3 mV | code 32: 161.1 / 158.4 mV | code 32: -21.5 / -21.6 mV | code 32: -10.6 / -10.7 |
| 2 | code 16: 18.8 / 17.6 | code 16: 17.4 / 16.7 | code 48: 16.5 / 16.7 | code 48: 21.6 / 21.6 |
| 3 | code 8: -24.8 / -27.6 | code 8: -33.9 / -35.6 | code 40: -4.3 / -3.8 | code 40: 3.8 / 3.9 |
| 4 | code 12: -8.9 / -9.1 | code 12: -13.2 / -13.3 | code 44: 5.1 / 6.0 | code 36: -3.9 / -3.9 |
| 5 | code 14: 3.4 / 3.5 | code 14: 1.1 / 0.4 | code 42: 0.1 / 1.0 | code 38: -0.3 / -0.1 |
| 6 | code 13: -2.5 / -3.0 | code 13: -5.8 / -6.7 | code 41: -2.0 / -1.4 | code 39: 1.6 / 1.8 |
| Decisions unlike the steady ones | 0 | 0 | 0 | 0 |

Near the trip the trial's margin is within 0.9 mV of the steady one. With the first cut's 4-clock kick and
the new detector and comparator, the same run at tt with a Q of 12 read -0.9 mV at code 13's last sample
against -3.0 mV steady, and COMP was still high when it was sampled, so that trial passed wrongly.

### Offset

`make offset` drives the detector and comparator with a tank-shaped waveform whose swing falls at 2 mV/us
through the trip, over 30 fixed-seed mismatch samples at tt (schematic detector and comparator of commit
e23d126). The trip, referred to the
comparator input through the detector's gain (0.231), has a sigma of 1.44 mV, so 4.3 mV at 3 sigma
against the 5 mV budget. The deck's drive is a stand-in for the array's waveform, so the mean of the trip
is not read as an offset.

### Crossings

`make crossings` runs each block's shortest bench once, nominal, at the two crossings that the
specification's ranges allow, with a configuration of its own (`tb/design.toml`) and a folder a run. The
array is extracted. Both crossings are at 1.62 V: ss at -40 C with res_high_po and the MIM at their low
corner, and ff at 85 C with them at their high corner.

| Figure | ss cold, passives low, Q of 4 | ss cold, Q of 12 | ff hot, passives high, Q of 4 | ff hot, Q of 12 |
| --- | --- | --- | --- | --- |
| Locked code, code error (LSB) | 35, 0 | 13, 0 | 52, 0 | 18, 0 |
| Amplitude (mV) | 187.0 | 217.1 | 281.0 | 299.3 |
| Start-up, held trip (us) | 6.6 | 5.8 | 13.3 | 8.1 |
| Lock time (us) | 234.4 | 234.4 | 234.4 | 234.4 |
| Frequency error (%) | -0.16 | -0.08 | -0.22 | -0.16 |
| Duty cycle (%) | 49.6 | 49.6 | 47.8 | 47.7 |
| Clock start-up (us) | 4.4 | 3.5 | 4.3 | 3.3 |
| Supply current (uA) | 74.1 | 33.0 | 112.7 | 45.0 |
| Regulated | 1 | 1 | 1 | 1 |

| Figure | ss cold, passives low | ff hot, passives high |
| --- | --- | --- |
| Squarer loop phase margin (deg) | 92.8 | 76.4 |
| Array tail VDS at full code (V) | 0.169 | 0.781 |
| Disabled current, IREF not counted (uA) | 0.010 | 0.199 |

Every block works at both crossings and every row that these benches feed is met, so no crossing row was
added to `signoff/phetank.toml`. The whole run at the ss crossing with a Q of 12 took 359 s of CPU, and
its two steady runs 43 and 42 s.

### Drawn array

`layout/gm_array.tcl` draws gm_array with the kit's device generators, one device a finger. The NMOS
pair units (6/0.15 lvt) of each segment, the tail units (2/2) and the PMOS pair's fingers (18/0.15, 21 a
side) sit in three blocks, each in a common-centroid pattern with a complete ring of dummies. Each segment
has its own metal3 straps for its tail and gate nets. `make layout` writes `build/gds/gm_array.gds`.

In the `.ci/run` of commit 860cfc9, `signoff run signoff/gm_array.toml` passed DRC and LVS (44 schematic
devices against 399 drawn fingers, 144 of them dummies), reported 10831 um2 and 1805 fF of wiring, and
held the array's own row at 334.3 mV (tt), 338.0 mV (ss) and 326.4 mV (ff) against 265 mV. COILP and
COILN carry 391 and 405 fF of the array's own wiring, with 52 fF between them (extraction of the drawn
array). The core's estimated wire loads stand for the routes from the pads to the array and to the taps
of the detector and squarer, which the array's layout does not hold, so all of them stay.

### CPU and CI time

In the same CI run, one `whole` run at tt with a Q of 12 on the extracted array took 352.2 s of CPU for
the calibration and 44.1 and 45.1 s for the steady runs at codes 14 and 13, 441.4 s in all against the
8-minute budget. The longest calibration run of the 19 took 399.5 s. The whole `.ci/run` took 1235 s of
wall time on 8 cores.

With the model's block runs and the noise run added to every nominal `whole` run, the `.ci/run` of commit
51390ca gave 548.3 s of CPU for the run at tt with a Q of 12: 384.4 s of calibration, 46.1 and 50.3 s of
steady runs, 64.8 s of model block runs and 2.7 s of `.noise`. That is over the 8-minute budget by
68 s, and the longest whole run (ff, Q of 12) took 581.6 s. The model's block runs stay under the 2 CPU
minutes allowed to them. The whole `.ci/run` took 1461 s of wall time on 8 cores.
