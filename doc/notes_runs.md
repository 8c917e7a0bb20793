## RF bench runs: integration, settling and the worst strap code

The clamp, whole and startup benches and the production trim search now integrate every RF
run with the trapezoidal rule at a 30 ps step (the deck lines come from `rfbench.transient`).
Before, the whole and startup benches and the trim search ran gear at 50 ps, and the clamp
bench ran the trapezoidal rule at a 34 ps step (a 32nd of the RF period). Every figure below
is from `signoff sim signoff/sacharvest.toml BENCH --corner CORNER` of this branch, with the
rectifier and trim bank extracted (capacitance only) and the other blocks schematic, one
ngspice thread a run.

### Settled readings

A reading is refused, and the bench fails, when the slope of its RF-period means times the
slowest time constant of its run exceeds 2 mV (`rfbench.settled`). A current is held to the
same 2 mV across the 100 kohm load.

| Reading | Window | Time constant | Where the time constant comes from |
|---|---|---|---|
| clamp: VOUT before each reference step | 0.1 us | 0.5 us | after a fast rise the trim drivers' sense nodes pull VOUT down by a few millivolts, a creep whose slope halves in about 0.3 us (empty store, tt) |
| clamp: shunt current after RF removal | 0.1 us | 0.5 us | the same |
| clamp: highest VOUT of a run | 0.1 us | 0.5 us | one-sided: VOUT must not still rise at the end of the run, while a falling end is allowed |
| trim search and start-up levels: current with VOUT held | 0.1 us | 0.2 us | the RF envelope (0.05 us) and the hold nodes |
| low start: VOUT from 0.3 V and from 1.0 V | 0.1 us | 0.4 us | the hold capacitance against the load and the rectifier, 0.36 us at tt |

With VOUT held, the delivered current keeps drifting down after the fast part has settled,
by 0.05 to 0.2 uA/us at 0.4 us and still 0.05 uA/us at 1.4 us near the drivers' turn-on at
ss_cold (0.65 and 0.7 V, code 3). This is the slow settling of the trim gates and drivers,
with a time constant of a microsecond or more, and no run of a few microseconds reaches it
with 2 mV to spare. So the held readings are checked against the fast time constant above,
and the start-up margin takes off what a falling current can still lose over 3 us (its
slope times 3 us, 0.1 to 0.3 uA). A run cut short then errs low. A level or code that has
not settled at its first dwell is run again, once, twice as long.

### Worst strap code in the clamp bench

A part runs at whatever code it is strapped to, so the clamp bench first bursts +5 dBm onto
a core running at 1.70 V at each of the eight codes (0.5 us each). The code with the
highest VOUT in that screen then gets the full bench: +5 dBm into an empty store (catch,
peak and device voltages from RF-on), a burst onto a core at 1.0 V that is held until
settled, stepped by 10 mV for the phase margin and then loses its RF, and the -3 dBm step.
The screen's own peaks and device voltages count in the figures, so `vout_max_v` and
`device_stress_v` are the worst over every run at every code. The bench prints the code of
each (`vout_max_code`, `device_stress_code`). The code with the highest screened device
voltage also gets an empty store, since the catch lifts VOUT, and with it the gates of the
switches that are on, above the screen.

The delivered current at +5 dBm falls with the bank's capacitance, so code 0 gave the
highest VOUT at every corner, by 0.4 to 0.6 mV a code in the screen.

The burst onto a core at 1.70 V is the harshest case for device voltages that the bench has
seen. With the store at 1.70 V and no RF for a while, the top pump node follows VOUT through
the output diode (1.69 V at ss_cold) while the third hold node has leaked down to 0.07 V, so
the top nfet diode (xrect.x9, pump4 to hold3) already holds 1.62 V before RF arrives, and the
first RF cycles add the swing. That reaches 1.888 V at tt and 2.068 V at ss_cold, over the
1.95 V limit of device_stress. The empty store and the 1.0 V burst at code 0 give 1.51 to 1.54 V at
those corners. A
store large enough to hold VOUT while the hold nodes leak (the 100 nF of the cold-start
case) makes this state real. This is a finding of the rectifier, not of the bank, and the
row stays failing until the rectifier or its start-up state is mended.

The earlier figure of 2.02 to 2.05 V on the bank's xbank.x50 at codes 0 to 3 was not
reproduced. x50 is the output pfet of the driver of the largest unit, with its source and
body on trim2. With trim2 on vss, its drain-source voltage is the unit's gate against vss,
which stays within 0.31 V (scratch run, tt, code 0, 3 us at +5 dBm onto 1.78 V). The same
gate read against vout gives 2.047 V, within 5 mV of the earlier figure. The old pair table
read it that way, since it tied the straps to code 4 whatever the deck's straps were. The pair table now takes the
straps of the code that the deck runs, and a test holds the two to each other.

### Run plans

| Run | Before | Now |
|---|---|---|
| clamp screen | none | +5 dBm onto 1.70 V, 0.5 us, at each of the 8 codes |
| clamp, empty store | 5.0 us at code 4, with the +5 dBm step at 3.4 us and RF removal at 4.0 us | 1.7 us at the VOUT code and at the device-stress code, catch, peak and device voltages only |
| clamp, bursts | onto 1.0 and 1.2 V, 1.3 us each, code 4 | onto 1.0 V, held to 1.2 us, then the +5 dBm step and RF removal at 1.6 us, 2.0 us |
| clamp, -3 dBm | from 1.80 V, step at 2.5 us, 4.5 us | from 1.75 V with a 0.05 us RF rise, step at 1.3 us, 2.3 us |
| phase-margin window | 0.6 us (+5 dBm), 2.0 us (-3 dBm) | 0.4 us (+5 dBm), 1.0 us (-3 dBm) |
| trim search | 0.45 us a code, 0.2 us RF rise, mean of the last 0.2 us | 0.35 us, 0.05 us rise, last 0.1 us, held check |
| whole | 10 us | until PGOOD passes the fall tap (0.69 of VOUT), 10 us with no trip |
| start-up levels | 14 levels of 0.6 us | 10 levels, 0.8 us from 0.6 to 0.75 V and 0.5 us elsewhere, held check |
| low start | in the startup bench, 4 and 2.5 us | in the whole bench, 3.2 and 2.5 us |

The window of the phase estimator was cut from the records of the unchanged bench at tt:
over 0.2, 0.3, 0.4 and 0.6 us it gave 74.6, 74.8, 75.0 and 75.2° at +5 dBm, and the 76°
bound over 0.3 to 2.0 us at -3 dBm. At ff_hot the -3 dBm response needs 1.0 us.

The low start moved to the whole bench, to share the cost between the two benches, and the
low_start row now reads `whole.low_start_mv`. The start-up margin levels stay in the
startup bench, whose figures the start-up plot reads.

The droop figure changed its meaning. It was the fall of VOUT in the first microsecond after
RF removal, mostly the 100 kohm load's own 177 mV. It is now the charge that the shunt takes
after RF removal, over the 100 pF store (`droop_mv`), once the shunt current has settled.

### Figures before and after

Before: the README's clean-clone run (gear for whole and startup, code 4 in the clamp bench),
and for the clamp bench at tt also a run of the unchanged bench on this branch. After: this
branch. Codes are the trimmed codes of the whole and startup benches and the worst codes of
the clamp bench.

Clamp bench. Before at tt is a run of the unchanged bench on this branch (code 4); before at
ss_cold and ff_hot are the README's rows, the only figures recorded there. After is at the
worst codes, which the bench prints.

| Figure | tt before | tt after | ss_cold before | ss_cold after | ff_hot before | ff_hot after |
|---|---|---|---|---|---|---|
| vout_max_v (vout_p5dbm) | 1.798 | 1.8002 | 1.831 | 1.8341 | 1.754 | 1.7555 |
| vout_max_code | 4 | 0 | 4 | 0 | 4 | 0 |
| vout_max_empty_v | 1.798 | 1.8002 | | 1.8341 | | 1.7555 |
| vout_max_burst_1v0_v | 1.7904 | 1.7919 | | 1.8203 | | 1.7541 |
| vout_max_burst_1v2_v | 1.7904 | not run | | not run | | not run |
| vout_max_screen_v | | 1.7918 | | 1.8199 | | 1.7539 |
| device_stress_v (device_stress) | 1.8079 | 1.8884 | 1.842 | 2.0677 | 1.762 | 1.7669 |
| device_stress_code | 4 | 5 | 4 | 3 | 4 | 1 |
| body_stress_v | 2.5744 | 2.5838 | | 2.7121 | | 2.4375 |
| rf_to_vout_v | 2.968 | 2.9802 | | 3.0567 | | 2.8938 |
| vout_settled_p5dbm_v | 1.7893 | 1.7911 | | 1.8184 | | 1.7532 |
| vout_settled_m3dbm_v | 1.7473 | 1.7445 | | 1.7837 | | 1.6767 |
| phase_margin_p5dbm_deg | 75.2 | 74.19 | | 67.81 | | 76 (bound) |
| phase_margin_m3dbm_deg | 76 (bound) | 76 (bound) | | 76 (bound) | | 76 (bound) |
| phase_margin_deg (clamp_phase_margin) | 75.2 | 74.19 | 70.2 | 67.81 | 76 (bound) | 76 (bound) |
| i_shunt_max_ma | 0.23468 | 0.24856 | | 0.24885 | | 0.23645 |
| i_shunt_m3dbm_ua | 4.7243 | 3.6104 | | 7.1264 | | 0.43078 |
| droop_mv | 308.3 | 27.14 | | 26.74 | | 26.56 |

Screened at every code (VOUT peak and largest device voltage in the burst onto 1.70 V, V):

| Code | tt | ss_cold | ff_hot |
|---|---|---|---|
| 0 | 1.7918, 1.8792 | 1.8199, 2.0640 | 1.7539, 1.7053 |
| 1 | 1.7915, 1.8829 | 1.8195, 2.0652 | 1.7535, 1.7652 |
| 2 | 1.7911, 1.8852 | 1.8191, 2.0672 | 1.7532, 1.7633 |
| 3 | 1.7907, 1.8875 | 1.8185, 2.0677 | 1.7528, 1.7637 |
| 4 | 1.7903, 1.8880 | 1.8181, 2.0667 | 1.7525, 1.7609 |
| 5 | 1.7898, 1.8884 | 1.8174, 2.0636 | 1.7520, 1.7627 |
| 6 | 1.7893, 1.8872 | 1.8168, 2.0599 | 1.7516, 1.7605 |
| 7 | 1.7888, 1.8849 | 1.8161, 2.0558 | 1.7511, 1.7611 |

The largest device voltage was the top rectifier diode (xrect.x9, drain to gate) in the
screen at tt and ss_cold. At ff_hot it was the on switch of unit 0 (xbank.x0, its gate at VOUT
against its drain) in the empty store at code 1, 1.7669 V against 1.7652 V in that code's
screen. The empty store at the device-stress code gave 1.8098 V at tt (code 5) and 1.8465 V
at ss_cold (code 3), on the same switch, and the empty store at code 0 gave 1.49 to 1.54 V.

Whole and startup benches (codes are the trimmed codes):

| Figure | tt before | tt after | ss_cold before | ss_cold after | ff_hot before | ff_hot after |
|---|---|---|---|---|---|---|
| trim_code | 3 | 4 | 2 | 3 | 5 | 6 |
| trim current at that code (uA) | | 15.373 | | 14.272 | | 16.396 |
| pg_trip_us (whole_typical, whole_corners) | 2.60 | 2.227 | 3.61 | 2.975 | 2.17 | 1.899 |
| vout_end_v (now VOUT at the trip) | | 0.9727 | | 0.9757 | | 0.9734 |
| margin_ua (cold_start_margin) | 4.41 | 5.914 | 2.91 | 4.406 | 5.56 | 7.099 |
| margin_level_v | 1.0 | 1.000 | 1.0 | 1.000 | 1.0 | 1.000 |
| vout_from_030_v | | 1.3388 | | 1.2923 | | 1.2983 |
| vout_from_100_v | | 1.3388 | | 1.2920 | | 1.2984 |
| low_start_mv (low_start) | 0.35 | 0.07 | 0.60 | 0.23 | 0.01 | 0.06 |

Start-up margin at each level after the change (uA beyond the load and the IP, less the
drift bound):

| VOUT (V) | tt | ss_cold | ff_hot |
|---|---|---|---|
| 0.1 | 18.020 | 16.538 | 20.505 |
| 0.6 | 7.549 | 6.549 | 9.255 |
| 0.625 | 7.032 | 6.053 | 10.613 |
| 0.65 | 6.496 | 5.557 | 10.658 |
| 0.675 | 5.963 | 5.054 | 10.573 |
| 0.7 | 8.306 | 4.536 | 10.399 |
| 0.725 | 8.332 | 5.310 | 10.172 |
| 0.75 | 8.210 | 5.760 | 9.901 |
| 0.8 | 8.422 | 6.499 | 9.884 |
| 1.0 | 5.914 | 4.406 | 7.099 |

The dip where the drivers turn on sits at 0.675 V at tt and 0.7 V at ss_cold, 0.05 and 0.13
uA above the figure at 1.0 V, so the finer levels there matter. At ff_hot it lies at or below
0.6 V, about 2 uA above the figure at 1.0 V, and levels below 0.6 V were not run.

The trim search's currents are the same in the whole and startup benches, as they must be.
An earlier startup run at tt, which read the 1.0 V level after 0.35 us, gave 5.511 uA there:
the shorter run saw a steeper fall and took more off.

The delivered current is higher with the trapezoidal rule, which moves the trimmed code up
by one at every corner (3 to 4 at tt, 2 to 3 at ss_cold, 5 to 6 at ff_hot), the codes that
the front-end search of the model benches already found. At the higher code the whole run trips earlier, and the start-up
margin at 1.0 V rises. The clamp figures move beyond the accuracy change as follows.
vout_p5dbm is now taken at code 0, where the rectifier delivers the most at +5 dBm, and not
at code 4. device_stress now includes the burst onto 1.70 V (above). The phase margin at
+5 dBm is read over 0.4 us after a burst from 1.0 V at code 0, and not over 0.6 us after an
empty store at code 4.

### CPU

User seconds of `signoff sim` with its ngspice runs, one thread a run, and the simulated
time of all runs of a corner:

| Bench | tt (s) | ss_cold (s) | ff_hot (s) | Simulated before (us) | Simulated after (us) |
|---|---|---|---|---|---|
| clamp | 471 | 502 | 502 | 12.1 at every corner | 11.7 at every corner |
| whole | 366 | 522 | 442 | 11.35, 12.25, 12.25 | 8.98, 10.08, 9.35 |
| startup | 380 | 355 | 405 | 16.25, 17.15, 17.15 | 8.15, 8.5, 8.85 |
| whole and startup | 746 | 877 | 847 | 27.6, 29.4, 29.4 | 17.1, 18.6, 18.2 |

The spans depend on the machine's load. The clamp runs above ran two at a time on an
otherwise quiet machine (load about 2). The whole and startup runs ran while two other
sessions used the same 8 cores (load 5 to 7). One run of the unchanged clamp bench at tt took
423 s here (load about 4) where the README's clean-clone run gave 11.0 to 11.4 min. The simulated time is the
steadier measure. Before, whole and startup integrated gear at 50 ps, and the trapezoidal rule
at 30 ps costs about 1.5 times as much a microsecond. So whole and startup together cost about
as much as before, and the clamp bench about 1.1 times its earlier cost (471 to 502 s
against 423 s for the unchanged bench here). Neither meets its budget of 6 CPU minutes a
corner, and the clamp bench at ss_cold and the whole bench at ss_cold pass 8 minutes in
these runs.

### Failures met

- The trim search at a 0.25 us dwell was refused at tt (code 3 still falling 0.17 uA/us, 3.5
  mV). 0.35 us passed at every corner.
- Start-up levels at 0.35 us were refused at every level at tt (0.1 to 0.2 uA/us), and at 0.7
  us near the turn-on at ss_cold. The levels near the turn-on now run 0.8 us, the others
  0.5 us, and a level that still moves runs again twice as long.
- The low start from 1.0 V at ss_cold was refused at 2.0 us by 0.01 mV, so it runs 2.5 us.
- The shunt current after RF removal was refused 0.3 us after removal (3.4 mV), and the
  strong run ends 0.4 us after it.
- The -3 dBm run from 1.70 V rose only 100 mV/us, since the rectifier gives little more
  than the load takes there, and was 18 mV short of its level at 1.2 us. From 1.75 V with
  the RF up in 0.05 us it settled by 1.0 us at tt, but at ff_hot, whose level lies below
  1.75 V, it still fell 6 mV/us there (3.0 mV). The step is now at 1.3 us.
- At ff_hot the phase estimator refused 0.4 us after the -3 dBm step, because the
  response there settles in 0.86 us. The run now ends 1.0 us after the step.
- The screen was refused at ff_hot after 0.4 us (code 7 still rising 4 mV/us, 2.01 mV) and
  now runs 0.5 us.
- The phase estimator's command line reads one vector, and the clamp records now hold the
  shunt current too, so the bench calls the estimator in-process.
- An RF-on at 0 s gave the envelope's PWL two points at 0 s, which ngspice warns about. The
  envelope now starts at 0 s once.

### Open

- The budget of plan A is not met (see CPU above). The settled checks need the held currents
  to run 0.35 to 0.8 us where 0.45 to 0.6 us ran unchecked before, and the clamp screen and
  the second empty store add 5.7 us of simulation at every corner, about what the shorter
  clamp runs saved.
- device_stress fails at ss_cold (2.068 V, the top rectifier diode in the burst onto 1.70 V).
- The slow drift of the held currents is bounded and taken off the start-up margin, not
  settled.
- At ff_hot the start-up dip lies at or below 0.6 V, the lowest level near the turn-on.
- The low start now prints in the whole bench, and the README and datasheet texts that
  place it in the startup bench, and the README's run plans and CPU figures, still describe
  the earlier benches. `make whole` prints VOUT at the end of the run, which is now the trip.
