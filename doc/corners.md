# Corners and the drawn array

This page covers the design as it stands after the first cut was closed over the corners and the
negative-gm array was drawn. Each table names the run that made it and says whether the array in it was
the schematic or the extracted layout. The other blocks are always schematics. The design runs were made on the working
tree that was committed as e23d126, except where a table says otherwise.

## What changed since the first cut

| Block | Change | Reason |
| --- | --- | --- |
| bias_tree | Low-voltage cascoded NMOS and PMOS mirrors of single-finger units, a start-up follower on NBIAS_ARRAY, and EN switches on every output but ITH | Finding R11 and R13 |
| peak_detector | Four bleed units of 4/10 on HOLD and six on REF, and a 3.2 pF MIM from a delayed EN onto the bleeds' bias node | Finding R9 (see `failures/detector_bias_start.md`) |
| comparator | New two-stage design with an EN input, about 0.85 us at 3 mV of overdrive, and a hold that keeps its output low until about 4 us after its bias comes up | Findings R9, R10 and R13 |
| clock_squarer | EN input, which pulls the pair outputs and the inverter nodes to VDD | Finding R13 |
| cal_fsm | Unused state encodings return to the start, and the kick is 2 clocks with a 28-clock trial | Findings R12 and R10 (reviewed as R15) |
| gm_array | Drawn in Magic as a common-centroid unit array with a ring of dummies, and simulated extracted | Drawn array |

## Array headroom

`signoff sim tb/design.toml headroom --corner tt,ss,ff`, extracted array, cascoded tree:

| Corner | Tail VDS (V) | PMOS VSG (V) | NMOS VGS (V) | NBIAS_ARRAY (V) | Array current (uA) |
| --- | --- | --- | --- | --- | --- |
| tt, 1.8 V, 27 C | 0.639 | 0.622 | 0.539 | 0.684 | 124.7 |
| ss, 1.62 V, -40 C | 0.170 | 0.845 | 0.605 | 0.738 | 114.7 |
| ff, 1.98 V, 85 C | 1.121 | 0.407 | 0.452 | 0.637 | 130.4 |

The stack still closes at ss, with 20 mV above the 0.15 V that a tail needs. The tails carry 3.6 to 5.3%
more than 1.75 uA, because the NBIAS_ARRAY reference is a stack of two tail units at half the unit current
to keep the tree within its 2 uA.

## Bias tree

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

## Comparator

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

## Trial margins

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

## Offset

`make offset` drives the detector and comparator with a tank-shaped waveform whose swing falls at 2 mV/us
through the trip, over 30 fixed-seed mismatch samples at tt (schematic detector and comparator of commit
e23d126). The trip, referred to the
comparator input through the detector's gain (0.231), has a sigma of 1.44 mV, so 4.3 mV at 3 sigma
against the 5 mV budget. The deck's drive is a stand-in for the array's waveform, so the mean of the trip
is not read as an offset.

## Crossings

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

## Drawn array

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

## CPU and CI time

In the same CI run, one `whole` run at tt with a Q of 12 on the extracted array took 352.2 s of CPU for
the calibration and 44.1 and 45.1 s for the steady runs at codes 14 and 13, 441.4 s in all against the
8-minute budget. The longest calibration run of the 19 took 399.5 s. The whole `.ci/run` took 1235 s of
wall time on 8 cores.

With the model's block runs and the noise run added to every nominal `whole` run, the `.ci/run` of commit
51390ca gave 548.3 s of CPU for the run at tt with a Q of 12: 384.4 s of calibration, 46.1 and 50.3 s of
steady runs, 64.8 s of model block runs and 2.7 s of `.noise`. That is over the 8-minute budget by
68 s, and the longest whole run (ff, Q of 12) took 581.6 s. The model's block runs stay under the 2 CPU
minutes allowed to them. The whole `.ci/run` took 1461 s of wall time on 8 cores.
