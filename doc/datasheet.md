# phetank datasheet

phetank is a self-calibrating LC oscillator macro on SKY130 for inductive proximity and eddy-current
sensors. It drives an off-chip coil near 1.0 MHz through a complementary cross-coupled negative-gm array
of six binary segments (1 to 32 units of about 2.0 uA at the typical corner, from the block currents
below). At every enable it searches the array for the smallest
code whose differential peak swing stays above the comparator's trip (214.7 mV at the typical corner,
model), then adds one LSB and holds that code. The supply current therefore follows the coil's loss:
39.1 uA with a coil Q of 12 and 92.7 uA with a Q of 4 at the typical corner (transistors with the
extracted array and sensing path, `.ci/run` of commit 4b5989f). A squared copy of the oscillation leaves
on CLKOUT.

## Using the macro

1. Hold EN low while VDD comes up. EN low is the calibration FSM's only reset, and it also cuts every
   bias, so the disabled macro draws under 1 uA besides IREF.
2. Sink 2 uA into IREF from a reference of your own, and run CLK at 1 MHz.
3. Raise EN. The oscillation builds at full code, the FSM searches and LOCKED rises 235 CLK
   periods after EN. CODE then holds the code in use.
4. Read SATURATED with LOCKED. It is high only when not even full code kept the swing above the trip,
   which means a coil lossier than the macro can hold (below a Q of 2.4 to 2.7 by corner, from the
   model's records of 51390ca, before the sensing path was matched).
5. Drop EN to stop the oscillator, and raise it again to repeat the calibration, for example after the
   coil's loss has changed. EN may fall at any time and the outputs return at once to CODE = 63,
   LOCKED and SATURATED low.

![Calibration sequence](calibration_tt_q12.png)

The calibration starts at full code for 30 clocks and then runs six trials, one for each bit from the
MSB. Each trial opens with 2 clocks at full code and holds the trial code for 28 clocks. Where the trial
code sustains the coil, the kick makes the swing approach that code's steady swing from above. Where it
cannot, the swing decays during the trial, and once it has collapsed CLKOUT stops until a later kick
rebuilds it, so use CLKOUT as a clock only from LOCKED on. The comparator is sampled on the last 8 clocks, and a trial passes
only if every sample is high. After the last trial and one more kick the lock code is
applied, and LOCKED rises 21 clocks later.

| Phase | CLK periods | Ends after EN |
| --- | --- | --- |
| Reset release | 2 | 2 us |
| Start at full code | 30 | 32 us |
| Six trials of 2 + 28 | 180 | 212 us |
| Kick, lock code and settling | 2 + 21 | 235 us |

Note that six trials cannot try code 0, so a coil whose lowest tripping code is 0 or 1 locks at code 2.

## Modes

MODE selects what the macro does once it has locked. Mode 00 is the calibration above, and the macro
behaves in it exactly as the specification requires. RUN, new with the modes, stops and restarts the
oscillator without losing the calibration. Tie RUN high, MODE to 00 and FREF to CLK if you need none of
this.

| MODE | Name | After LOCKED |
| --- | --- | --- |
| 00 | once | Holds the code |
| 01 | switch | Holds the code, and DETECT rises when the swing falls below the trip for 8 clocks in a row (a target's eddy currents add loss), and falls after 8 clocks above it |
| 10 | tracking | Raises the code one LSB a trial when the trip is lost, and tries one LSB lower every 1024 clocks, so the code follows the coil's loss within 1 LSB |
| 11 | manual | Holds CODE_IN after a 30-clock start at full code; DETECT as in mode 01 |

### Bursts with RUN

Drop RUN to stop the oscillator between readings. ANA_EN, and with it every analog bias, falls at once,
LOCKED falls, CODE shows the held code and the logic's clock stops 4 clocks later. When you raise RUN
again, the macro builds its swing at full code only until the comparator trips, then tries the held
code for one ordinary 28-clock trial and raises LOCKED at its end.

```
EN      ____/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾
RUN     ____/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\_________________/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾
CODE    ==63==|search|=====15==============15===========|63|==15 (trial)=====
COMP    ______/‾‾\_/‾‾\__/‾‾‾‾‾‾‾‾‾‾‾‾‾\______________________/‾‾‾‾‾‾‾‾‾‾‾‾‾‾
LOCKED  ____________________/‾‾‾‾‾‾‾‾‾\________________________________/‾‾‾‾‾
             <-- 235 clocks -->                          <build><28 clk>
                                                          restart
```

| Case | Outcome |
| --- | --- |
| RUN rises after a completed lock | Restart at the held code, LOCKED at the trial's end |
| RUN rises with no completed lock (EN raised with RUN low, or RUN dropped before LOCKED) | The full search of 235 clocks |
| The restart's trial fails, modes 00 and 10 | The full search |
| The restart's trial fails, mode 01 | The code is kept, and LOCKED and DETECT rise together |
| Mode 11 | The 30-clock start and CODE_IN, with no trial |

### Switch

```
COMP    ‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\_______________________________/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾
                         <-- 8 clocks -->                <-- 8 clocks -->
DETECT  _________________________________/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\______
LOCKED  ‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾
```

COMP is shown after its two-flop synchroniser. The code does not move in this mode.

### Tracking

```
loss    _______________/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾
COMP    ‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\___________/‾‾‾‾\_____/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾
CODE    ===15==========================|63|=16=|63|=17=====================|63|=16=|63|=17==
LOCKED  ‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\_____________________/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾
                         <- 8 clk ->  <2+28 clk> <2+28 clk>   <1024 clocks> down-test fails
```

A lost trip drops LOCKED and runs trials of one LSB more, each a 2-clock kick at full code and 28 clocks
at the trial code, until one passes. Every 1024 clocks a down-test tries one LSB less with LOCKED kept
high. A passing down-test keeps the lower code, and a failing one returns to the held code after another
2-clock kick. At full code a lost trip raises SATURATED, which falls again at the next passing trial.

### Manual

```
RUN     ____/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾
CODE_IN ==========20=======================================24================
CODE    ==63==============|==20=================================|==24========
LOCKED  _____________________________/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\_______/‾‾‾
             <-- 30 clk --><-- 21 clk -->                         <-21 clk->
```

CODE_IN is taken when two synchronised samples agree. A manual code is never kept as the held code, so a
later change to another mode restarts with a full search.

## Frequency readout

While LOCKED is high the macro counts FREF periods over 2^NPER periods of CLKOUT, back to back. Each
completed conversion writes FCOUNT, sets FVALID and toggles DRDY on the same FREF edge. Read FCOUNT
when DRDY has toggled and FVALID is high. Then

f = f_FREF 2^NPER / FCOUNT, and L = 1 / ((2 pi f)^2 (C_coil + C_pad / 2 + C_macro)),

where C_macro is the macro's own differential capacitance at the code in use (below). One count is
1/FCOUNT of the frequency and 2/FCOUNT of the inductance. A conversion takes 2^NPER periods plus about
three periods and three FREF periods of synchronisers.

| NPER | Conversion near 1 MHz | One count, FREF = 1 MHz | One count, FREF = 32 MHz |
| --- | --- | --- | --- |
| 4 | 16 us | 62,500 ppm | 1,953 ppm |
| 10 | 1.02 ms | 977 ppm | 30.5 ppm |
| 16 | 65.5 ms | 15.3 ppm | 0.48 ppm |

FVALID falls and the conversion in progress is lost when RUN, EN or LOCKED falls, when the held code
changes (a tracking step or a passing down-test) or when NPER changes. FCOUNT keeps its last value. If
CLKOUT stops, FCOUNT reads 2^24 - 1 after 2^24 - 1 FREF periods. An NPER below 2 counts as 2, and above
16 as 16.

The transistor counter bench at tt (`signoff run signoff/modes.toml`, extracted blocks, NPER = 4, FREF =
50 MHz, Q of 12 at code 15) read FCOUNT within 0.42 counts of f_FREF times the run's own 16 CLKOUT
periods, and a 1 % step of the coil's inductance moved the next FCOUNT from 798 to 794, within 0.001
counts of the 0.5 % that the square root gives.

### Pull by code

The macro's capacitance moves with its swing, and so with the code. The table comes from the steady runs
at the lowest tripping code and the one below in the design run `signoff sim signoff/phetank.toml whole
--corner tt,ss,ff --at coil_q=4,12 --samples 0` on this RTL (transistors, extracted array and sensing
path, schematic squarer, no mismatch). C_macro is taken from each run's frequency over its last 30 us.

| Corner | Q | Codes | C_macro (pF) | Pull (ppm per LSB) |
| --- | --- | --- | --- | --- |
| tt, 1.8 V, 27 C | 4 | 40, 41 | 1.177, 1.171 | +12.8 |
| tt, 1.8 V, 27 C | 12 | 13, 14 | 0.947, 0.875 | +142.1 |
| ss, 1.62 V, -40 C | 4 | 40, 41 | 0.860, 0.833 | +53.1 |
| ss, 1.62 V, -40 C | 12 | 13, 14 | 0.589, 0.482 | +212.8 |
| ff, 1.98 V, 85 C | 4 | 39, 40 | 1.278, 1.269 | +18.1 |
| ff, 1.98 V, 85 C | 12 | 13, 14 | 1.185, 1.126 | +117.0 |

The frequency rises with the code, because a larger swing lowers the average capacitance of the array's
devices. One LSB at a Q of 12 moves the swing by about 16 mV and the frequency by 117 to 213 ppm, so a
tracking step or a down-test that keeps a new code shows in FCOUNT as a frequency step. Compare
conversions at the same CODE, or correct each by its code's C_macro.

## Restart and burst current

| Figure | tt, Q of 12 | tt, Q of 4 | ss, Q of 4 | Source |
| --- | --- | --- | --- | --- |
| RUN to LOCKED, limit 60 us | 39.5 us | 39.5 us | 38.5 us | transistors |
| Supply charge, RUN to LOCKED, IREF not counted | 2.15 nC | 3.70 nC | 3.20 nC | transistors |
| Supply current after LOCKED, IREF not counted | 37.1 uA | 90.7 uA | 84.8 uA | transistors |
| Supply current with RUN low, IREF not counted | 0.082 uA | 0.082 uA | 0.080 uA | transistors |

The tt figures come from the restart bench of `signoff/modes.toml` and the ss figure from the design run
`make restart-slow`, before the counter's time-out was extended and before the logic's clock gating was
reworked (neither touches the restart's build and trial). The
idle current is read 17 to 20 us after RUN falls and is still falling there, so it is an upper bound.

At 20 conversions a second with a Q of 12, NPER = 10 and FREF = 32 MHz, the average current without IREF
is 1.52 uA against a budget of 3 uA. This is a model figure from `model/burst_current.py`, with the tt
restart above, the tank at 1.0018 MHz, and the logic's currents from the flow's power report of the routed
layout with its extracted parasitics and an
Icarus burst's activity (3.24 uA searching, 14.2 uA converting, 0.344 uA with RUN low, `doc/logic.md`).
Of the average, the oscillator's 37.1 uA while converting gives 0.76 uA, the logic while converting
0.29 uA and the macro and logic with RUN low 0.42 uA. The logic's converting current is 3.6 times its
4 uA budget.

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
| RUN | input | With EN high, low stops the oscillator and keeps the held code; high restarts from it |
| MODE[1:0] | input | 00 once, 01 switch, 10 tracking, 11 manual |
| CODE_IN[5:0] | input | Code held in manual mode |
| DETECT | output | The swing has fallen below the trip (modes 01 and 11) |
| FREF | input | Counter reference, 1 to 50 MHz; tie it to CLK if you have no faster clock |
| NPER[4:0] | input | Conversion length, 2^NPER oscillator periods, 2 to 16 |
| FCOUNT[23:0] | output | FREF periods in the last completed conversion |
| FVALID | output | FCOUNT holds a completed conversion of the present lock |
| DRDY | output | Toggles at every completed conversion |

## Operating conditions

| Parameter | Range |
| --- | --- |
| Supply | 1.62 to 1.98 V |
| Temperature | -40 to 85 C |
| Coil | 100 uH and 250 pF, parallel loss for a Q of 4 to 12 (2.50 to 7.52 kOhm), 3 pF to ground per pad |
| IREF | 2 uA |
| CLK | 1 MHz, 5 ns edges |

The model extends the coil range (model, `make records` on commit 51390ca, before the sensing path was
matched and the trip moved). At every corner the lock
holds the swing between 150 and 320 mV from a Q of 2.7 to 24. Above a Q of 24 at the slow corner one LSB
is large enough for the locked swing to pass 320 mV, up to 337 mV at a Q of 28.6 (`doc/model.md`).

## Specification

These figures come from the `signoff run signoff/phetank.toml` that `.ci/run` made on a clean clone of
commit 4b5989f (its `spec/values.csv`). Every row was met and the run ended SIGNOFF PASS. The source
column says what made each figure: transistors are the whole circuit in ngspice with gm_array,
bias_tree, peak_detector and comparator as their extracted layouts (capacitance only) and the clock
squarer as its schematic with estimated wire loads, the model is `model/` fitted to block runs at the
same corner, and the FSM rows come from its RTL and its routed layout.

| Row | Limit | Result | Worst case | Source |
| --- | --- | --- | --- | --- |
| Enable to lock | at most 300 us | 234.4 us | every corner and coil | transistors |
| Locked swing, 2 mismatch samples | 150 to 320 mV | 188.8 to 254.3 mV | ff, Q of 4, sample 2 | transistors |
| Lock code against a code sweep | within 1 LSB | -1 to 0 LSB | ff, Q of 12 | transistors |
| Frequency against coil and pads | within 1 % | -0.11 to -0.25 % | ff, Q of 4 | transistors |
| CLKOUT duty cycle, 2 mismatch samples | 40 to 60 % | 47.8 to 50.1 % | ss, Q of 4, sample 1 | transistors |
| Supply current, tt, Q of 12 | at most 80 uA | 39.1 uA | | transistors |
| Model's lock code against the transistors' | within 1 LSB | 0 to 1 LSB | ff, Q of 12 | model and transistors |
| Locks and regulates, tt and every corner | 1 | 1 | | transistors |
| Enable to first trip | at most 30 us | 4.9 to 11.6 us | tt, Q of 4 | transistors |
| Enable to a settled CLKOUT | at most 30 us | 2.3 to 6.5 us | ss, Q of 4 | transistors |
| Squarer bias loop phase margin | at least 45 deg | 68.3 to 92.1 deg | ff | schematic |
| FSM testbench failures | 0 | 0 of 112 cases | | RTL in Icarus |
| FSM unknown outputs after reset | 0 | 0 | | RTL in Icarus |
| FSM route violations | 0 | 0 | | routed layout |
| FSM setup and hold slack, slow and fast, 5 % derate | at least 0 ns | 9.16 and 0.11 ns | | routed layout |
| Disabled current, IREF not counted | at most 1 uA | 0.021 to 0.344 uA | ff | transistors |
| Model's locked swing, Q of 4 | 150 to 320 mV | 199.5 to 237.2 mV | ff low, ss high | model |
| Tail gates against NBIAS_ARRAY in the trials, 2 mismatch samples | at most 0.5 mV | 0.007 to 0.108 mV | ss, Q of 12, sample 2 | transistors |
| Trip's sigma at the comparator input, 10 samples at tt | at most 1.667 mV | 1.378 mV | | transistors, sensing path alone |
| Phase noise at 10 kHz, Q of 12 (stretch) | at most -120 dBc/Hz | -130.1 to -128.2 dBc/Hz | ff | model estimate from `.noise` |
| Supply current, Q of 4, ss at 85 C (stretch) | at most 120 uA | 101.9 uA | | transistors |
| Array area (stretch) | reported | 8754 um2 | | extracted layout |

The rows of the disabled current, of the model's locked swing, of the tail gates and of the trip's sigma
are this project's own. The tail gate row reads the largest difference of a gate that is on from
NBIAS_ARRAY over the 8 us of swing that each trial's decision reads, and holds it to 0.8 % of a tail's
current. Stretch rows are printed and gate nothing.

In each of these runs CLKOUT stayed settled from the figure above to the end of the run. That holds only
where no trial lets the swing collapse. At the slow cold crossing with the passives low and a Q of 4, a
trial of code 24 ends with 44 to 118 mV of swing (`make gates`, extracted array and sensing path), and a
lower trial code can let it die.

## Locked swing over mismatch

The trip's spread over mismatch sets how far the locked swing can move from its nominal value. The model
locks with each code's trip moved by 3 sigma either way, where sigma is that of the detector, comparator
and bias tree trip over 30 fixed-seed samples at the same corner (`make offset`, then `make window`, on
the extracted sensing path, `doc/corners.md`). These are model figures.

| Corner | Sigma at the comparator input | Locked swing, Q of 4 | Locked swing, Q of 12 |
| --- | --- | --- | --- |
| tt, 1.8 V, 27 C | 1.65 mV | 214.0 to 237.9 mV | 229.9 to 275.5 mV |
| ss, 1.62 V, -40 C | 1.93 mV | 222.8 to 252.3 mV | 235.9 to 277.7 mV |
| ff, 1.98 V, 85 C | 1.46 mV | 182.0 to 221.0 mV | 210.3 to 237.3 mV |
| ss, 1.62 V, -40 C, passives low | 1.42 mV | 170.7 to 202.9 mV | 194.1 to 216.6 mV |
| ff, 1.62 V, 85 C, passives high | 2.03 mV | 258.0 to 290.2 mV | 273.1 to 318.8 mV |

With the sensing path's trip moved by 3 sigma, the model's locked swing stays within 170.7 to 318.8 mV
over every corner and crossing, inside the specification's 150 to 320 mV. It is tightest at the fast hot
crossing with a Q of 12. The array's own mismatch is not in this window. The whole circuit's sampled runs
carry it (the locked swing rows above and `doc/corners.md`).

## Swing against code and coil Q

The plots are drawn by `doc/plots.py` (`make plots`) from the `.ci/run` of commit 5f21244, and the layout
pictures by `doc/layout_png.py` from the GDS that `make layout` draws.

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
on commit 5f21244, which holds the lock code 15 on the coil of Q 12 and meters each block's VDD
(transistors, extracted array and sensing path, schematic squarer), before the array's tail-gate
switches were redrawn. The areas are those of the present layouts. The FSM is not in that run, because it
runs in Icarus, so its current is the stock flow's power report at the slow corner.

| Block | Area | Budget | Current at tt, Q of 12, code 15 |
| --- | --- | --- | --- |
| gm_array | 8754 um2, drawn | 30 uA at code 17 | 29.98 uA |
| bias_tree | 27209 um2, drawn | 2 uA | 2.27 uA |
| peak_detector | 16242 um2, drawn | 0.5 uA | 1.02 uA |
| comparator | 5300 um2, drawn | 2 uA | 2.00 uA |
| clock_squarer | not drawn | 3 uA | 1.85 uA |
| Code and COMP buffers | kit cells | | 0.00004 uA |
| IREF and the bench's 100 MOhm shunt | | 2 uA | 2.02 uA |
| Total from VDD | | about 40 uA | 39.14 uA |
| cal_fsm (not in the total) | 2188 um2 of cells, 80 x 80 um die | 0.5 uA | 3.68 uW, 2.3 uA, flow estimate at the slow corner (1.60 V, 100 C) |

The detector draws twice its budget, because its REF branch carries 0.75 uA so that the 0.25 uA threshold
current into REF leaves REF's follower at DET's current. The tree draws 0.25 uA over its budget for the
threshold master, which keeps the matched gates off the array's bias line. The FSM's estimate is four to five times its budget, and 40 % of it is
leakage at 100 C.

## Drawn blocks

Each drawn block is a short Magic script in `layout/` that places the kit's generated devices, with the
matching that sets its figure, and each has a sign-off configuration of its own with one row on the block
alone. The figures come from the layouts that `make layout` draws on commit 5f21244, in the `.ci/run`
named above, and the array's from its layout with the redrawn tail-gate switches (`signoff run
signoff/gm_array.toml`). Each configuration ended SIGNOFF PASS there.

| Block | Area (um2) | Devices drawn, dummies | Matching | Own row, extracted |
| --- | --- | --- | --- | --- |
| gm_array | 8754 | 203, 18 and 16 dummy poly stripes | Common-centroid rows: tails in 2/2 units with a dummy at each row end, the NMOS pair in 12 um and the PMOS pair in 25.2 um fingers with dummy poly at the row ends | Swing at full code, Q of 4: 333.9, 329.6 and 325.7 mV at tt, ss and ff, at least 265 mV |
| bias_tree | 27209 | 106 with 22 resistor segments and the MIM, 6 | Mirror units interdigitated in common centroid, cascodes above their mirrors | ITH: 0.2498, 0.2467 and 0.2485 uA, within 0.245 to 0.255 uA |
| peak_detector | 16242 | 69 with 40 resistor segments and 4 MIMs, 6 | Followers in one row, bleed units in common centroid, divider resistors side by side | Gain at 190 to 220 mV: 0.343, 0.382 and 0.313, at least 0.231 |
| comparator | 5300 | 64 with 12 resistor segments and 2 MIMs, 4 | Input pair common-centroid by finger, mirror pairs side by side, RTH with end dummies | Delay at 3 mV of overdrive: 1.12, 1.28 and 1.15 us, at most 1.5 us |

![Drawn array](gm_array_layout.png)

![Drawn bias tree](bias_tree_layout.png)

![Drawn peak detector](peak_detector_layout.png)

![Drawn comparator](comparator_layout.png)

The pictures are drawn by `doc/layout_png.py` from the GDS of each block. The clock squarer and the
core's assembly are not drawn yet.
