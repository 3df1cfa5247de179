Design review
=============

The plan was reviewed before design work by reviewers who had no part in it and worked only from the
requirements and the plan. Each finding below was shown with a failing case, and the plan was fixed
before any block was drawn. The last column names the test or run in this project that covers the fix.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The lock sits one to two LSB above the trip, and a follower detector moves DET by only about 1/n
       of the upper node's rise, so a 9 mV comparator offset is worth about 25 mV of swing. With
       res_high_po high and 85 C at a Q of 12 the locked swing reaches 328 to 339 mV, and with it low
       at -40 C and a Q of 4 it falls to 143 to 149 mV.
     - serious
     - Trip at 212 mV, a two-LSB band, combined detector and comparator offset within 5 mV at 3 sigma
       at the comparator input, detector gain within 8% over temperature, 110 uA full scale.
     - Row amplitude (two mismatch samples at every corner), and the two crossings (ff with res high,
       ss with res low, at 1.62 V) run once outside CI with ``whole``.
   * - R2
     - At ss and -40 C the kit's pfet_01v8 needs a VSG near 1.0 V at a usable W/L, and the stack of
       PMOS pair, NMOS pair and tail needs 1.74 V of the 1.62 V supply.
     - serious
     - PMOS budgeted at 1.0 V, lvt NMOS deep in weak inversion at 0.45 V, tail at 0.15 V, DET and REF
       floors at 0.2 V, n-well forward bias named as the fallback.
     - ``make headroom`` (the array's operating point at full code, ss, -40 C, 1.62 V, with its tail
       VDS), and rows startup and works_every_corner at ss.
   * - R3
     - The PMOS pair has no tail, so the upper node carries the whole swing and the common mode ripples
       by 85 mV at 2 MHz. A detector characterised with a symmetric sine trips 27 to 40 mV off, which is
       5 to 8 LSB at a Q of 4.
     - serious
     - The detector output and the comparator trip are characterised in driven-tank runs with the array
       at the code under test, and REF's divider is sized for the rectified common mode.
     - Row model_code, met at every corner and coil in the CI run of 51390ca. The model's detector runs
       replay the array run's own COILP and COILN at the code under test, never a symmetric sine.
   * - R4
     - Switching tail gates between NBIAS and VSS dumps about 3.5 pF of discharged gates onto a 0.9 pF
       bias line at each kick. Blocks that share it lose their bias and CLKOUT drops a cycle.
     - moderate
     - NBIAS_ARRAY feeds the array's tails alone and carries a MIM decoupling capacitor. Every other
       block has its own branch.
     - Row clock_startup, whose settled clock must stay settled to the end of the run, kicks included.
   * - R5
     - LOCKED rose one clock after the last kick, while the swing at a Q of 12 was still near 0.9 V.
     - moderate
     - LOCKED rises 20 clocks after the lock code is applied. The lock time becomes 237 us.
     - Row amplitude, taken as the largest swing from LOCKED to the end of the run.
   * - R6
     - At ss with res_high_po high the trip reaches 256 mV (272 mV at the stretch point), while full
       code at a Q of 4 gave only 311 to 319 mV, short of the 1.25 margin.
     - moderate
     - Unit current 1.75 uA, 110 uA at full code.
     - Rows lock_code and works_every_corner, since a saturated search raises SATURATED.
   * - R7
     - The current budget priced the array at the 200 mV code. At the lock code of 16 or 17 the total
       is 44 to 45 uA, over the 70 uW that the specification describes.
     - moderate
     - Array budgeted at code 17 (30 uA), overheads cut to 10 uA, total about 40 uA. 70 uW stays a goal.
     - Row supply_current.

The reviewers also checked the resonance and the 5.1 pF that shifts it by 1%, the lock time, the Leeson
estimate, the regrowth of a collapsed swing within the 4-clock kick, the end cases of the search (result
0, 62 and 63, and the clamp at 63), the ripple after the RC against one LSB at a Q of 4, and the CPU budget,
and found no fault there.

Review of the first cut
-----------------------

The landed first cut was read as netlists and schematic waveforms of its ``signoff run`` at all three
corners, with probe decks on inner nodes. Its findings carry on the numbering. Rows whose fix is still open stand in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R8
     - The clock is lost at ff. The tank's common mode is about 0.87 V at ss, 1.29 V at tt and 1.70 V
       at ff, and at ff the DC-coupled squarer's pair was left with about 10 mV across it, so CLKOUT sat
       at the supply.
     - serious
     - A standard-VT pair with a wide mirror, AC coupled into an inverter biased at its own threshold by
       RF, then a replica of that inverter and an output inverter.
     - Rows duty_cycle, clock_startup and works_every_corner at every corner and sample, and row
       squarer_stability (``tb/squarer_loop.sp``).
   * - R9
     - Row startup was met on a COMP glitch at 0.15 us. The first COMP rise that lasts came 23.6 to
       68.1 us after EN, because REF started near 1.6 V and fell at about 0.03 V/us.
     - serious
     - ``startup_us`` is EN to the first COMP rise held for 5 us. The detector's bleeds are four times
       stronger on units of 4/10, and a MIM from a delayed EN lifts their bias node as the tree lets go
       of it, so HOLD, REF and DET settle within a few us of the tails turning on. The comparator holds
       its output low until about 4 us after its bias comes up.
     - Row startup at every corner and coil.
   * - R10
     - The lock code is biased low at a Q of 12 (-2 LSB at ss), because each trial decides about 5 us
       behind the swing through the detector filter and the comparator delay.
     - serious
     - A comparator that answers in 0.8 to 0.9 us at 3 mV of overdrive, the faster bleeds of R9, and a
       2-clock kick with a 28-clock trial, reviewed below as R15. ``make trials`` prints each trial's
       margin at its last sample against the steady margin at its code, and the tables are in
       ``doc/corners.md``.
     - Row lock_code at every corner and coil, and ``make trials``.
   * - R11
     - The bias tree has plain mirrors where the specification asks for a cascoded tree.
     - moderate
     - Low-voltage cascoded NMOS and PMOS mirrors of single-finger units. The NBIAS_ARRAY reference
       holds its mirror device at the tail's VDS of about 0.18 V, and a start-up follower charges the
       9.8 pF line within 1 to 4 us of EN.
     - ``make headroom`` at ss, repeated (tail VDS 0.173 V), and ``tb/bias_tree.sp``.
   * - R12
     - The FSM's unused state encodings never exit, and with EN high from the start every output stays
       unknown.
     - moderate
     - Unused encodings return to the start of a search. The README's port table says that EN must be
       held low while the supply comes up.
     - The FSM smoke test forces each unused encoding while locked and expects a fresh search, and it
       starts with EN low from power-up.
   * - R13
     - EN low does not turn the macro off, with 3.2 uA at tt and 6.9 uA at ff 60 us after EN falls.
     - moderate
     - EN low pulls the comparator's bias, tail, gain node and output, the squarer's pair outputs and
       inverter nodes, and every bias line to the rail that turns its load off. ITH is left to REF
       (see ``doc/failures/threshold_pulldown.md``).
     - Row disabled_current (``tb/disabled.sp``) at every corner, and the planted fault that pulls ITH
       down.
   * - R14
     - The pending list and the README understated the ff failures.
     - moderate
     - Each pending reason names every failing corner and coil with its figure.
     - ``signoff/pending`` and the README table, taken from the run that the README names.

Review of the kick change
-------------------------

Finding R10's fix shortens the kick from 4 to 2 clocks and lengthens the trial from 26 to 28 clocks, so a
trial still dwells 30 us and LOCKED now rises 235 clocks after EN. The change was worked through the cases
that the first review had checked for the 4-clock kick, with the trial runs of ``make trials`` on the
schematic array, made before the PMOS pair was redrawn with 21 fingers and otherwise as commit
e23d126.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Case worked
     - Severity
     - Finding
     - Covered by
   * - R15
     - After a failed trial the swing must regrow within the kick. In ``make trials`` at ss with a Q of
       12 the least swing at a trial's end was 105.6 mV (code 8), and the 2-clock kick took it to
       301.6 mV, above the 198.6 mV that the next code (12) settled to. At ss with a Q of 4 the kick
       after code 32 (169.3 mV) reached only 274.9 mV, below the 286.7 mV at which code 48 settled, so
       that trial approached its steady swing from below.
     - minor
     - Accepted. At a Q of 4 the swing settles within a few us, and that trial's margin at its last
       sample was 16.5 mV against 16.7 mV steady. At a Q of 12, where settling is slow, full code
       lifts the swing well above every trial's steady level. No trial in these runs collapsed the
       swing.
     - Row lock_code, ``make trials`` (tables in ``doc/corners.md``), and the smoke test's lock time of
       235 clocks.

Review of the landed design
---------------------------

The design that first met the whole specification was read as netlists and waveforms, with held-out whole
runs and 30-seed offset decks with and without the real bias tree. Its findings carry on the numbering.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R16
     - ``tb/offset.sp`` fed IDET, ICMP and ITH from ideal sources. With the real bias tree, 30 seeds at
       tt tripped at 150.0 to 236.9 mV of swing, 5.19 mV of sigma at the comparator input against the
       1.667 mV that 5 mV at 3 sigma allows. ITH's small mirrors near weak inversion spread it by 6.3%.
     - serious
     - NMOS input units and a threshold master of its own with 2/20 units (ITH sigma 1.1%), detector
       followers of 8/20, comparator pair of 300/0.7 with 2/16 mirrors, RTH of 270 um in ten segments
       (trip about 8 mV lower), and the offset deck with the real tree and the gain read just before the
       trip. With the extracted sensing path 3 sigma is 4.96 mV at tt, 4.39 mV at ff and 4.27 mV at the
       slow crossing, but 5.78 mV at ss and 6.10 mV at the fast hot crossing, which stand in
       ``signoff/pending`` after three attempts.
     - ``make offset`` (table in ``doc/corners.md``), row trip_spread (10 samples at tt) and the planted
       fault ``tests/faults/ith_small_units.patch``.
   * - R17
     - The amplitude row's samples sit at the lock's corners, and the crossings, where the passives' and
       the transistors' corners add, ran only nominal (299.3 mV at the fast hot crossing with a Q of 12).
     - serious
     - The crossings run with five samples and both coils, two rows of their own at the two tightest
       cases, and the model's locked swing at the trip's mean and 3 sigma at every corner and crossing
       (170.7 to 318.8 mV).
     - ``make crossing-samples`` (all 20 runs within 179.3 to 293.7 mV, commit a0cf008),
       ``signoff/crossings.toml`` (rows amplitude_fast_hot and amplitude_slow_cold, two samples each),
       ``make window``.
   * - R18
     - ``tb/whole.py`` skipped the code sweep and the model under any seed, so lock_code and model_code
       saw only a nominal, perfectly binary array.
     - moderate
     - ``tb/whole.py --sweep`` runs the sweep under a seed too, and ``make sweeps`` runs it on two
       mismatch samples at each corner and coil. The CI run of commit 5f21244 swept its samples too;
       since commit a0cf008 CI's samples leave it out, because no row judges a sampled run's code and
       the CPU budget is missed. The model stays nominal.
     - The code error of the CI run's mismatch samples on commit 5f21244 (``doc/corners.md``), and
       ``make sweeps``.
   * - R19
     - A whole run at tt with a Q of 12 took 554.8 s of CPU against 480 s, 144 of the array's 399
       devices were rail-tied dummies, and the spec stage took 8540 s of CPU.
     - moderate
     - Dummies at row ends alone in every drawn block (289 array devices), KLU named in the whole
       bench's decks, and the configurations run side by side in ``make check``.
       In the ``.ci/run`` of commit 5f21244 one whole run at tt with a Q of 12 still took 1354.8 s of
       CPU and the spec stage 24088 s, on a machine at least 2.4 times slower than the one behind the
       budget. The array was then drawn in wider pair fingers, with dummy poly at the pair rows'
       ends (199 devices, commit a0cf008), which brought one whole run at tt with a Q of 12 to
       1136.5 s of CPU in a design run with six runs side by side, and the sampled whole runs no longer
       sweep the code. The row stands in ``signoff/pending``.
     - The CPU report of the CI run and of the design run in ``doc/corners.md``.
   * - R20
     - A restart trusted whatever code it held. EN raised with RUN low and then a RUN pulse restarted at
       the reset code 63 and locked at full code; RUN falling in a trial held that trial's code; a
       failing restart in switch mode searched again and never raised DETECT; and a trial after a long
       full-code build read 2.2 to 2.7 mV high, so it passed a code whose steady margin was about -2 mV.
     - serious
     - A held-code valid bit, set by a completed lock and cleared by EN low, by RUN falling before
       LOCKED and by a manual code. A restart builds at full code only until the comparator trips, then
       runs one ordinary trial of the held code. A failing restart searches again in modes 00 and 10,
       keeps the code and raises DETECT in mode 01, and cannot happen in mode 11.
     - ``tb/fsm_bench.sv`` (one case for each sequence: EN with RUN low, RUN falling in the start and in
       a trial, a restart passing, a restart failing in each mode), and the restart bench of
       ``signoff/modes.toml`` on transistors at both coils.
   * - R21
     - DRDY pulsed only when FCOUNT changed, so a steady coil raised it on at most half of its
       conversions; a conversion cut by RUN finished in the next burst with a count about 2,300 times
       too high; NPER[3:0] could not reach 16.
     - serious
     - DRDY toggles at every completed conversion, conversions run only while LOCKED, every abort resets
       the CLKOUT domain at once and clears FVALID, a time-out saturates FCOUNT, and NPER has five bits.
     - ``tb/fsm_bench.sv`` (one DRDY toggle a conversion on a steady tank, FVALID cleared by every abort,
       a stopped CLKOUT saturating FCOUNT, NPER of 16), and the counter bench of ``signoff/modes.toml``.
   * - R22
     - The logic's clocks were left out of the power budget. A free-running 24-bit counter at 32 MHz
       draws about 23 uA and 110 flops at 1 MHz about 2.9 uA, against an average of 2 uA at 20
       conversions a second.
     - serious
     - The kit's clock gate on the FREF domain outside bursts, on the counter's upper bits and result
       outside their carries and writes, on the CLKOUT domain outside conversions, on the CLK domain
       while RUN is low and on the sequence's registers while a lock holds in mode 00, with FREF stopped
       ahead of its clock gate outside bursts; the average budget restated at 3 uA.
     - The flow's power report with the activity of ``tb/fsm_burst.sv`` (``flow/run_flow.py``), and the
       average current at 20 conversions a second from ``model/burst_current.py``.
   * - R23
     - ngspice's cost grows with simulated time, so a tracking bench that waits for a 1024-clock
       down-test or a counter bench at NPER of 10 would each need about 1,750 CPU s.
     - serious
     - The long cadences in Icarus against the model's tank, and each transistor bench one short event.
     - Each mode bench's CPU time recorded against 480 s (``doc/logic.md``), and the down-test, the
       aborts and the long conversions in ``tb/fsm_bench.sv``.
   * - R24
     - The offset budget converted the comparator's input offset to swing with a gain of 2.8 where 4.3
       is measured, so 5 mV at 3 sigma is 21.7 mV of swing and the fast hot crossing at a Q of 12
       (299.3 mV nominal) would pass 320 mV.
     - serious
     - The budget stated in swing with the measured gain, the trip moved about 8 mV lower, and the
       sigma split as 0.9 mV for ITH, 1.3 mV for the detector and 0.5 mV for the comparator.
     - The trip's re-centring and the crossings with mismatch (R16, R17): ``make window`` (170.7 to
       318.8 mV over every corner and crossing) and ``make crossing-samples``. The 3 sigma at the
       comparator input is still 5.78 mV at ss and 6.10 mV at the fast hot crossing, against 5 mV, and
       stands in ``signoff/pending``.
   * - R25
     - At ss, 1.62 V, -40 C the minimum tail-gate switches conducted only below threshold, so kicked
       gates lagged NBIAS_ARRAY by millivolts into the trials' sampling windows.
     - serious
     - Switches of lvt 2/0.5.
     - Row tail_gate_lag, and ``make gates``.
   * - R26
     - The datasheet gave 1.75 uA units, a mismatch window without the array, and CLKOUT settled
       through every trial.
     - minor
     - Each statement narrowed to what the runs show.
     - The datasheet's calibration and mismatch sections.
