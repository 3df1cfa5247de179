# Tail-gate switches below threshold at the slow corner

Each segment's tail gate was tied to NBIAS_ARRAY by a minimum nfet_01v8 (0.42/0.15) with its gate at VDD.
NBIAS_ARRAY sits near 0.74 V, so at ss, 1.62 V and -40 C that switch had a VGS of about 0.88 V against a
threshold near 1.0 V with its body bias. It held the tail gate by subthreshold conduction alone, and its
own mismatch moved that conduction by decades. A probe deck of one such switch at ss with 0.74 V on it
(not kept) gave 0.0025 to 25 uS over 20 seeds.

The full-code kick disturbs the large segments' gates through the tails, and the weak switch restored
them slowly. A tail gate still off by millivolts in a trial's sampling window moves that segment's
current, so the trial judges a swing that is still moving. On a mismatch draw outside the project's
seeds, whole runs locked 4 LSB high at ss with a Q of 12 (350 mV once held) and 8 LSB low at the slow
cold crossing with the passives low and a Q of 4, where the trip was lost after LOCKED.

## How it shows

The bench of `make gates`, run on the array before the fix through a copy of `tb/design.toml`, reads the
tail gates over the 8 us of swing that a trial's decision reads (from 10 to 2 us before its end), in a
trial of code 24 that follows the 12 us start at full code, with every block extracted but the squarer:

| Case | Largest lag in the sampling window, 30 samples | Limit |
| --- | --- | --- |
| ss, Q of 12 | 3.14 to 7.16 mV, every sample over | 0.5 mV |
| ss, -40 C, passives low, Q of 4 | 0.20 to 1.57 mV, 26 samples over | 0.5 mV |

In whole runs of `tb/whole.py --sweep` on mismatch seeds 6 and 11, run by hand on the run folders of
those samples, the worst lag in any trial was 7.3 and 8.6 mV at ss with a Q of 12 and 4.0 and 4.9 mV at
the slow cold crossing with a Q of 4, each on GATE5, in the trial of code 32 at ss and of code 48 at the
crossing. All four searches still locked within the code sweep's limit, and so did `signoff sim
tb/design.toml sweep` on seeds 1 to 6 at ss and 1 and 2 at the crossing. The lag is therefore judged
directly: `tail_gate_lag` in the whole runs of `signoff/phetank.toml` and `signoff/crossings.toml`, and
the 30-sample rows of `make gates`.

## Fix

The switches are nfet_01v8_lvt units of 2/0.5: one each for segments 0 to 3, two for segment 4 and four
for segment 5. With the same 0.74 V of body bias at ss, 1.62 V and -40 C a unit sits about 0.2 V above
threshold, and the same probe deck gave 206 to 251 uS over 30 seeds (232 uS nominal, 520 uS at ff). The
long channel keeps the lvt threshold's spread small, and an off unit leaks 56 pA at ff. The switches
are drawn in a row of their own above the pull-downs and code inverters.

A first cut with one unit for every segment settled every gate, but the tails' 2 MHz ripple on GATE5,
which holds 32 tails behind one switch, still read 0.428 mV at its peak in the trial of code 32
(`signoff sim signoff/phetank.toml whole --corner ss --at coil_q=12`, nominal), against the row's
0.5 mV. Growing the switch with the segment from segment 3 up brought it to 0.108 mV in the same run.

| Case, extracted array and sensing path | Before | After |
| --- | --- | --- |
| `make gates`, ss, Q of 12, 30 samples | 3.14 to 7.16 mV | 0.046 to 0.103 mV |
| `make gates`, slow cold crossing, Q of 4, 30 samples | 0.20 to 1.57 mV | 0.002 to 0.020 mV |
| Whole run, ss, Q of 12, nominal and samples 1 and 2 | | 0.108, 0.085 and 0.107 mV |
| Whole run, slow cold crossing, Q of 4, samples 1 and 2 | | 0.046 and 0.060 mV |

What is left in the window after the fix is that ripple, with a mean within 0.003 mV of NBIAS_ARRAY in
every sample of `make gates`. Before it, the mean alone reached 0.92 mV at ss, and 1.1 to 1.5 mV in the
four whole runs above.

## The window's end

The first `.ci/run` with the row read the gates up to the trial's last time point and failed it at tt
and ff with 0.6 to 2.7 mV, on the small segments in the late trials. Those were one-sided spikes at the
trial's end, where the next kick already turns the other switches on and their discharged gates pull
NBIAS_ARRAY down ahead of the gates that are on, while the mean over the window stayed within 0.013 mV.
The window now ends 2 us before the trial's end, as the FSM's decision does, and the same runs read
0.007 to 0.108 mV.
