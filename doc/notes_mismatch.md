## Power-good and clamp mismatch benches

The power-good decks (pgood, pgood_slow, pgood_no_ref, pgood_brownout), idle and
clamp_mismatch took about 80 CPU minutes in the last clean-clone run, nearly all of it in
the 30 fixed-seed samples at each of tt, ss_cold and ff_hot. They now take about 5 CPU
minutes with every sample, and every row still judges its own condition or a harsher one.
Unless a scratch run is named, every figure below is from `signoff sim
signoff/sacharvest.toml BENCH --corner ...` on this machine, in single-thread runs with
other simulations beside them. Every deck uses the schematics of divider, bias, clamp and
pgood, and clamp_mismatch and idle also contain the extracted rectifier and trim bank
(capacitance only).

### What changed

| Bench | Before | Now | Evidence |
|---|---|---|---|
| pgood, pgood_slow, pgood_no_ref, pgood_brownout | whole IP, feed at 0 V through the package | divider, bias, clamp and pgood connected as in the IP | nominal figures unchanged (table below) |
| pgood | 0.85 to 1.05 V, 20 us at the top, down to 0.7 V, 310 us at 50 ns steps | 0.85 to 1.02 V and down to 0.8 V at the same 2 mV/us, 205 us at 100 ns steps | with the whole IP and the old draws, all 30 samples at tt within 0.15 mV (rise), 0.25 mV (hysteresis) and 0.03 mV (start) of the old bench |
| pgood_brownout | 104 us, holds of 25 and 24 us at 1.2 V and 12 us at 0.4 V, trapezoidal at 10 ns | 55 us, holds of 8 us at 1.2 V and 4 us at 0.4 V, gear at 50 ns, PGOOD must be still at the end of each hold | core settled within 0.1 mV 5 us after each rise (ss_cold), PGOOD down within 3 us of each fall, gear checked against trapezoidal at 5 ns |
| clamp_mismatch | +5 dBm through the package, 0.4 us at 34 ps steps | a 20 kohm source that leads the rectifier's current, 0.8 us at 1 ns steps | every one of 30 samples at each corner reads 5.1 to 6.5 mV above the RF run |
| idle | mean over 40 to 60 us | the same mean, printed only while the current has settled | |

#### Power-good decks without the rectifier

With no RF the rectifier and trim bank only load rf and add a few pF to a VOUT that the
bench drives through 1 kohm or 100 ohm, so the power-good decks now place the four other
leaf cells directly. The clamp's input still loads the divider, and its bias branch still
loads the bias. The nominal figures agree with the whole-IP decks to 0.07 mV of threshold
and 0.07 mV of hysteresis.

ngspice deals out the mismatch draws in the order in which it meets the devices. With the
rectifier and bank gone, the pgood devices receive different draws, so pg_rise is judged on
a new set of 30 samples. That set happens to be wider (3 sigma 20 mV against 16 mV) and its
mean 2.5 mV lower. To show that this is the draw and not the cut, the shortened pgood sweep
was run once more with the whole IP at tt, which keeps the old draws. Each sample then gave
the old rising trip within 0.15 mV.

#### Brown-out

In a record of the old 104 us run at ss_cold (scratch, nominal), the bias, tail and
divider nodes were within 0.1 mV of their final values 5 us after VOUT reached 1.2 V, at
the start and after the recovery from 0.4 V. PGOOD was within 0.3 mV of vss 3 us after VOUT
passed 0.6 V in each fall at every corner, and wherever it rose above a few microvolts its
highest level came within 0.03 us of that pass. The holds are therefore 8 us at 1.2 V and
4 us at 0.4 V. The deck prints no figure unless PGOOD was high before each fall and its
slope over the last microsecond of each hold, carried on for the 12 us that the hold used
to last, moves it by less than 2 mV.

The old figures of a few millivolts were trapezoidal ringing. Trapezoidal integration at
5 ns, taken as the reference, reads at most 0.13 mV over 30 samples at tt. Gear at 50 ns
agrees with it within 0.11 mV on every sample at tt and ss_cold, and ran 2.4 times faster
than trapezoidal at 10 ns (0.89 s against 2.11 s at tt, scratch). To see that gear at
50 ns does not smooth away a real excursion, we ran a scratch copy of the IP with the
pgood tail cut back to 200 nA (4 um units) at ss_cold:

| Sample | Trapezoidal, 5 ns | Gear, 50 ns | Gear, 20 ns | Gear, 10 ns |
|---|---|---|---|---|
| 7 | 0.203 V | 0.268 V | 0.192 V | 0.201 V |
| 9 | 0.013 V | 0.101 V | 0.017 V | 0.020 V |

The other 28 samples stayed under 0.02 mV with both settings. At 50 ns gear reads a real
excursion high rather than low, which errs on the side of the row's upper limit.

#### Drive for clamp_mismatch

RF at 915 MHz forces steps of about 30 ps on the whole IP, which cost 13 to 36 s a
sample here. The row
judges the clamp's peak when a +5 dBm burst arrives on a core at 1.7 V, and for that the
rectifier is only a current source into the store. We measured that source on the
extracted rectifier and bank at code 4 with the package, +5 dBm rising in 0.2 us as in the
old deck, and VOUT held by a source at 1.7 V and then at 1.75 to 2.0 V in 0.1 us steps
(trapezoidal, 30 ps). The current, as means over whole RF periods:

| | tt | ss_cold | ff_hot | drive at VOUT 1.7 V | drive at VOUT 1.95 V |
|---|---|---|---|---|---|
| 0.05 us after RF-on | 4.6 uA | 4.5 uA | 4.4 uA | 212.5 uA | 200 uA |
| 0.1 us | 63.4 uA | 48.0 uA | 71.2 uA | 212.5 uA | 200 uA |
| 0.15 us | 118.2 uA | 111.4 uA | 124.1 uA | 212.5 uA | 200 uA |
| 0.2 us | 166.7 uA | 158.1 uA | 174.2 uA | 212.5 uA | 200 uA |
| settled at 1.7 V | 167.1 uA | 158.6 uA | 174.7 uA | 212.5 uA | |
| settled at 2.0 V | 165.8 uA | 157.4 uA | 173.1 uA | 197.5 uA | |
| steepest rise | 2.64 uA/ns | 2.77 uA/ns | 2.56 uA/ns | 4.25 uA/ns | 4.25 uA/ns |

These were scratch runs on the nominal models. At +5 dBm the rectifier is nearly a
current source (about 200 kohm). Two mismatch samples at tt and two at ss_cold moved its
current by under 0.1 uA. The drive is a source ramped from 1.7
to 5.95 V in 0.05 us behind 20 kohm. It gives at least 200 uA up to VOUT 1.95 V, 14% above
the largest rectifier current, and rises faster than the rectifier at every corner, so it
is ahead of the rectifier at every instant. It also has no RF ripple, which adds about
1 mV to the peak of the RF run, and the margin covers that.

The deck keeps the whole IP with the feed at 0 V, so the rectifier loads VOUT as in use and
each draw lands on the same devices as in the RF run. That makes a sample-by-sample
comparison possible:

| Corner | RF nominal | Drive nominal | Drive minus RF, each of 30 samples |
|---|---|---|---|
| tt | 1.7902 V | 1.7954 V | +5.07 to +5.42 mV |
| ss_cold | 1.8180 V | 1.8241 V | +5.82 to +6.46 mV |
| ff_hot | 1.7524 V | 1.7575 V | +5.06 to +5.40 mV |

A leaner deck with only the four other cells gave the same nominal peaks (within 0.1 mV)
but new draws, with 3 sigma of 30 mV against 42 mV, so its row figure read 12 mV lower
than the RF run. The whole IP costs about 0.8 s more a sample, and we kept it.

The store is still held at 1.7 V through a switch until 0.05 us. The deck prints the peak
only when the run reached 0.8 us and VOUT's slope between the means over 0.6 to 0.7 us and
0.7 to 0.8 us, times 1.67 us, stays under 2 mV. 1.67 us is the store's time constant
against 20 kohm and 100 kohm with the clamp off, the slowest of the run. With the run
ending at 0.4 us that product came to 1.5 mV at tt, and at 0.6 us to 1.45 mV at ss_cold,
close to the bar, so the run now ends at 0.8 us. In a 4 us scratch run at ss_cold (drive
then rising over 0.2 us) the peak came at 0.22 us and VOUT then fell by 1.2 mV with a time
constant near 0.5 us. The largest product over all 90 samples was 1.5 mV, at ss_cold.

#### Idle current

The current from VOUT still falls slowly at the end of the 60 us run, with a time constant
of about 30 us at tt (a 200 us record: 0.9558 uA over 40 to 60 us, 0.9488 uA settled). It
reads about 7 nA high, which is the safe side of the row's upper limit. The deck now
compares the means over 40 to 50 us and 50 to 60 us and prints the figure only when their
difference, carried over 40 us, is under 0.02 uA. At tt that comes to 7 nA.

#### Figures before and after

Before is the previous decks, after is the present ones, both run here. Nominal runs:

| Row | tt before | tt after | ss_cold before | ss_cold after | ff_hot before | ff_hot after |
|---|---|---|---|---|---|---|
| pg_rise (V) | 0.95478 | 0.95475 | 0.95707 | 0.95706 | 0.95654 | 0.95661 |
| pg_hysteresis (mV) | 85.894 | 85.825 | 88.129 | 88.069 | 83.752 | 83.814 |
| pg_low_at_start (V) | 0.009285 | 0.009312 | 0.01517 | 0.01502 | 0.004855 | 0.004844 |
| pg_slow_low (V) | 0.0013994 | 0.0013994 | 0.005306 | 0.005306 | 0.00012815 | 0.00012815 |
| pg_slow_rise (V) | 0.95425 | 0.95411 | 0.95549 | 0.95556 | 0.95606 | 0.95611 |
| pg_low_no_ref (V) | 0.0020094 | 0.0020094 | 0.0057653 | 0.0057653 | 0.0002648 | 0.0002648 |
| pg_brownout (V) | 0.0095 | 2.6e-6 | 0.0001 | 7e-8 | 0.0113 | 6.6e-6 |
| clamp_mismatch (V) | 1.7902 | 1.7954 | 1.8180 | 1.8241 | 1.7524 | 1.7575 |
| idle_current (uA) | 0.95578 | 0.95578 | 0.71152 | 0.71152 | 1.8249 | 1.8249 |

idle_current is a row at tt alone. 30 samples at each corner, with the figure that the
row judges (mean and 3 sigma for pg_rise and clamp_mismatch, the worst sample for
pg_brownout):

| Row | Corner | Before mean | Before 3 sigma | Before judged | After mean | After 3 sigma | After judged |
|---|---|---|---|---|---|---|---|
| pg_rise | tt | 0.95571 V | 15.7 mV | 0.9401 to 0.9714 V | 0.95314 V | 19.6 mV | 0.9335 to 0.9728 V |
| pg_rise | ss_cold | 0.95800 V | 15.8 mV | 0.9422 to 0.9738 V | 0.95529 V | 19.5 mV | 0.9358 to 0.9748 V |
| pg_rise | ff_hot | 0.95752 V | 15.3 mV | 0.9422 to 0.9728 V | 0.95534 V | 20.4 mV | 0.9350 to 0.9757 V |
| clamp_mismatch | tt | 1.7905 V | 41.9 mV | 1.8325 V | 1.7957 V | 41.8 mV | 1.8376 V |
| clamp_mismatch | ss_cold | 1.8186 V | 43.7 mV | 1.8622 V | 1.8247 V | 43.4 mV | 1.8680 V |
| clamp_mismatch | ff_hot | 1.7525 V | 40.3 mV | 1.7928 V | 1.7577 V | 40.2 mV | 1.7978 V |
| pg_brownout | tt | 6.4 mV | | 12.9 mV | 0.005 mV | | 0.016 mV |
| pg_brownout | ss_cold | 0.37 mV | | 1.7 mV | 0.0005 mV | | 0.002 mV |
| pg_brownout | ff_hot | 9.5 mV | | 12.9 mV | 0.013 mV | | 0.015 mV |

The old pg_brownout figures were the trapezoidal ringing described above.

The planted fault tests/faults/pgood_swapped_taps.patch, applied to a scratch copy, still
fails pg_hysteresis with the new pgood deck: -0.12 mV at tt (rising trip 0.901 V, against
-0.08 mV and 0.903 V with the old deck), -0.06 mV at ss_cold and -0.05 mV at ff_hot.

#### Run times

CPU seconds from the spans of the run folders (creation of run.log to its last write), one
thread a run, with five or six other simulations on the machine's eight cores. Before and
after were each run with one job at a time. A sample is one run of the bench.

| Bench | Runs a corner | Before, a run | After, a run | After, tt | After, ss_cold | After, ff_hot |
|---|---|---|---|---|---|---|
| clamp_mismatch | 30 | 12.9 to 35.6 s | 1.1 to 2.2 s | 45.9 s | 37.6 s | 40.4 s |
| pgood_brownout | 30 | 8.3 to 19.2 s | 0.6 to 1.1 s | 21.1 s | 24.1 s | 28.4 s |
| pgood | 31 | 5.4 to 17.5 s | 0.9 to 1.6 s | 35.7 s | 31.1 s | 31.6 s |
| pgood_slow | 1 | 4.7 to 5.1 s | 1.7 to 2.0 s | 1.7 s | 2.0 s | 1.8 s |
| pgood_no_ref | 1 | 2.4 to 2.6 s | 0.9 to 1.1 s | 0.9 s | 0.8 s | 1.1 s |
| idle | 1, tt | 1.9 s | 1.5 s | 1.5 s | | |

Together the rows now take 306 s, about 5.1 CPU minutes, against 12 allowed. The old
decks took 58.3 CPU minutes on this machine in the same way, and about 80 in the
clean-clone run, where eight jobs shared the cores. A last run of ss_cold alone with two
jobs (`-j 2`, load average near 5 beside it) spanned 161 s over the 93 runs of
clamp_mismatch, pgood, pgood_brownout, pgood_slow and pgood_no_ref, with 127 s of user
time by /usr/bin/time, so the three corners stay under 8.1 CPU minutes even at that load. Spans vary with
the load: single tt runs of idle spanned 2.8 to 7.1 s within a few minutes. User seconds
by /usr/bin/time vary less. For one run at each corner they were 1.2 to 1.3 s for pgood,
0.7 to 0.9 s for pgood_brownout, 1.5 to 1.6 s for clamp_mismatch, 2.1 to 2.3 s for
pgood_slow, 1.1 s for pgood_no_ref and 1.8 s for idle, about 5.5 minutes for all runs.

#### Problems met

- A control-block `meas` over a window beyond the end of the run printed 0 with no error,
  so a run cut short would not have been caught by the measure. Each deck with a settled
  reading now checks the last time point of the run.
- The end-time check first compared against 0.6 us and failed on rounding (the last point
  printed as 6E-07 and compared below 0.6u). Each deck now compares against a time just
  before its end.
- Breakpoints every 10 ns in the fall windows only, meant to allow larger steps elsewhere,
  made ngspice shorten every following step. A PWL grid gave 9180 points against 5537 and
  ran slower. Gear at a single step replaced it.
- signoff writes a run's folder before the run starts, so the file times of run.sp are not
  the start of a run. Spans are taken from the creation of run.log to its last write.

The measures of these decks have tests in tests/test_deck_measures.py. Each test runs a
deck's own `.tran`, `.save` and `.control` lines on PWL waveforms with a known answer,
covering the worse of two falls in both orders, the 0.6 V window edge, the sign of the
hysteresis, a missing trip, a run cut short and each settling bar on both sides.

Not run here: a `signoff run` of the configuration, the clean-clone timing, samples of
pgood_slow, pgood_no_ref and idle (their rows take none), and the planted fault with the
old deck at ss_cold and ff_hot.
