## Integration of the RF benches

Every RF run now integrates with the trapezoidal rule at a largest step of 20 ps (55 steps
an RF period), set once in benches/rfbench.py. The benches used gear at 50 ps until now,
which damps the L-network's resonance. We chose the step by running each bench's circuit
at that step and at a 5 ps trapezoidal reference, from the same start and for the same
time, at -10 and +5 dBm, at tt and ss_cold, with the corner's kit models as signoff sets
them (`make integration`, benches/integration.py under benches/integration.toml). Delivered
current must agree within 1% over the same window, and VOUT within 2 mV at the end of the
same free run.

| Form | Benches | Figure at -10 dBm | Figure at +5 dBm |
|---|---|---|---|
| whole IP, VOUT held at 1.0 V (-10 dBm) or 1.7 V (+5 dBm) through 100 ohm | whole and startup (trim search, start-up levels) | current over the last 0.2 us of 0.45 us | same |
| package, bank and rectifier, VOUT forced through 10 ohm | model, coldstart | current over the last 20 RF periods of 0.3 us | same |
| whole IP, VOUT free on the hold capacitance into 100 kohm, held at 1.25 V (-10 dBm) or 1.7 V (+5 dBm) until 0.25 us | harvest, efficiency, ripple | VOUT over the last 20 periods of 0.8 us | same |
| whole IP, VOUT free on 100 pF into 100 kohm, from 0.85 V (-10 dBm) or held at 1.7 V until 0.05 us (+5 dBm) | whole, clamp, clamp_mismatch | VOUT at the end of 0.8 us | VOUT at the end and its peak |

The table is from `make integration` at commit 0bb6f59 and later (the benches' decks
did not change between), run once at each corner with the rectifier and trim bank from
their extracted layouts. The tt pass took the 5 ps references of the 30 ps pass below
wherever the deck was the same (REFERENCE_RUNS). Form names are those of the table above.

| Bench | Form | Power | Corner | Figure | 20 ps | 5 ps | Difference | Pass |
|---|---|---|---|---|---|---|---|---|
| clamp | store | -10 dBm | tt | VOUT, end (V) | 0.88515 | 0.885 | +0.15 mV | pass |
| clamp | store | +5 dBm | tt | VOUT, end (V) | 1.7895 | 1.7896 | -0.06 mV | pass |
| clamp | store | +5 dBm | tt | VOUT, peak (V) | 1.7904 | 1.7905 | -0.06 mV | pass |
| clamp | store | -10 dBm | ss_cold | VOUT, end (V) | 0.87057 | 0.8707 | -0.12 mV | pass |
| clamp | store | +5 dBm | ss_cold | VOUT, end (V) | 1.8169 | 1.817 | -0.05 mV | pass |
| clamp | store | +5 dBm | ss_cold | VOUT, peak (V) | 1.8181 | 1.8182 | -0.06 mV | pass |
| clamp_mismatch | store | -10 dBm | tt | VOUT, end (V) | 0.88515 | 0.885 | +0.15 mV | pass |
| clamp_mismatch | store | +5 dBm | tt | VOUT, end (V) | 1.7895 | 1.7896 | -0.06 mV | pass |
| clamp_mismatch | store | +5 dBm | tt | VOUT, peak (V) | 1.7904 | 1.7905 | -0.06 mV | pass |
| clamp_mismatch | store | -10 dBm | ss_cold | VOUT, end (V) | 0.87057 | 0.8707 | -0.12 mV | pass |
| clamp_mismatch | store | +5 dBm | ss_cold | VOUT, end (V) | 1.8169 | 1.817 | -0.05 mV | pass |
| clamp_mismatch | store | +5 dBm | ss_cold | VOUT, peak (V) | 1.8181 | 1.8182 | -0.06 mV | pass |
| coldstart | front end | -10 dBm | tt | current (uA) | 16.305 | 16.287 | +0.109% | pass |
| coldstart | front end | +5 dBm | tt | current (uA) | 167.36 | 167.7 | -0.205% | pass |
| coldstart | front end | -10 dBm | ss_cold | current (uA) | 14.261 | 14.281 | -0.142% | pass |
| coldstart | front end | +5 dBm | ss_cold | current (uA) | 158.86 | 159.2 | -0.216% | pass |
| efficiency | hold capacitance | -10 dBm | tt | VOUT, end (V) | 1.3376 | 1.3361 | +1.46 mV | pass |
| efficiency | hold capacitance | +5 dBm | tt | VOUT, end (V) | 1.7902 | 1.7914 | -1.19 mV | pass |
| efficiency | hold capacitance | -10 dBm | ss_cold | VOUT, end (V) | 1.2797 | 1.2808 | -1.01 mV | pass |
| efficiency | hold capacitance | +5 dBm | ss_cold | VOUT, end (V) | 1.8178 | 1.8191 | -1.34 mV | pass |
| harvest | hold capacitance | -10 dBm | tt | VOUT, end (V) | 1.3376 | 1.3361 | +1.46 mV | pass |
| harvest | hold capacitance | +5 dBm | tt | VOUT, end (V) | 1.7902 | 1.7914 | -1.19 mV | pass |
| harvest | hold capacitance | -10 dBm | ss_cold | VOUT, end (V) | 1.2797 | 1.2808 | -1.01 mV | pass |
| harvest | hold capacitance | +5 dBm | ss_cold | VOUT, end (V) | 1.8178 | 1.8191 | -1.34 mV | pass |
| model | front end | -10 dBm | tt | current (uA) | 16.305 | 16.287 | +0.109% | pass |
| model | front end | +5 dBm | tt | current (uA) | 167.36 | 167.7 | -0.205% | pass |
| model | front end | -10 dBm | ss_cold | current (uA) | 14.261 | 14.281 | -0.142% | pass |
| model | front end | +5 dBm | ss_cold | current (uA) | 158.86 | 159.2 | -0.216% | pass |
| ripple | hold capacitance | -10 dBm | tt | VOUT, end (V) | 1.3376 | 1.3361 | +1.46 mV | pass |
| ripple | hold capacitance | +5 dBm | tt | VOUT, end (V) | 1.7902 | 1.7914 | -1.19 mV | pass |
| ripple | hold capacitance | -10 dBm | ss_cold | VOUT, end (V) | 1.2797 | 1.2808 | -1.01 mV | pass |
| ripple | hold capacitance | +5 dBm | ss_cold | VOUT, end (V) | 1.8178 | 1.8191 | -1.34 mV | pass |
| startup | held | -10 dBm | tt | current (uA) | 15.521 | 15.5 | +0.135% | pass |
| startup | held | +5 dBm | tt | current (uA) | 141.11 | 141.52 | -0.284% | pass |
| startup | held | -10 dBm | ss_cold | current (uA) | 13.639 | 13.659 | -0.146% | pass |
| startup | held | +5 dBm | ss_cold | current (uA) | 142.3 | 142.7 | -0.282% | pass |
| whole | held | -10 dBm | tt | current (uA) | 15.521 | 15.5 | +0.135% | pass |
| whole | store | -10 dBm | tt | VOUT, end (V) | 0.88515 | 0.885 | +0.15 mV | pass |
| whole | held | +5 dBm | tt | current (uA) | 141.11 | 141.52 | -0.284% | pass |
| whole | store | +5 dBm | tt | VOUT, end (V) | 1.7895 | 1.7896 | -0.06 mV | pass |
| whole | store | +5 dBm | tt | VOUT, peak (V) | 1.7904 | 1.7905 | -0.06 mV | pass |
| whole | held | -10 dBm | ss_cold | current (uA) | 13.639 | 13.659 | -0.146% | pass |
| whole | store | -10 dBm | ss_cold | VOUT, end (V) | 0.87057 | 0.8707 | -0.12 mV | pass |
| whole | held | +5 dBm | ss_cold | current (uA) | 142.3 | 142.7 | -0.282% | pass |
| whole | store | +5 dBm | ss_cold | VOUT, end (V) | 1.8169 | 1.817 | -0.05 mV | pass |
| whole | store | +5 dBm | ss_cold | VOUT, peak (V) | 1.8181 | 1.8182 | -0.06 mV | pass |

Every comparison passes at 20 ps. The 5 ps reference cost 3.4 to 4.3 times the 20 ps run
(for example 215 s against 64 s for the hold-capacitance run at -10 dBm at tt).

The first pass at 30 ps, at tt (its held deck still set vout by .ic, below):

| Form | Power | Figure | 30 ps | 5 ps | Difference | Pass |
|---|---|---|---|---|---|---|
| held | -10 dBm | current (uA) | 15.535 | 15.500 | +0.227% | pass |
| held | +5 dBm | current (uA) | 140.63 | 141.51 | -0.622% | pass |
| front end | -10 dBm | current (uA) | 16.310 | 16.287 | +0.140% | pass |
| front end | +5 dBm | current (uA) | 166.91 | 167.70 | -0.474% | pass |
| hold capacitance | -10 dBm | VOUT, end (V) | 1.3390 | 1.3361 | +2.93 mV | fail |
| hold capacitance | +5 dBm | VOUT, end (V) | 1.7901 | 1.7914 | -1.27 mV | pass |
| store | -10 dBm | VOUT, end (V) | 0.88521 | 0.88500 | +0.21 mV | pass |
| store, from empty | +5 dBm | VOUT, end (V) | 1.1376 | 1.1427 | -5.13 mV | fail |

The first pass at 30 ps, at tt, put VOUT on the hold capacitance 2.93 mV above the
reference at -10 dBm, settled (the difference stayed at 2.9 to 3.0 mV from 0.6 us on). The
held run at 1.0 V read only 0.23% more current than the reference, but near VOUT 1.34 V the
IP's surplus falls by only about 21 uA/V, so 0.5% of the current is 3 mV of VOUT. Scratch
copies of the same deck gave 2.15 mV at 25 ps and 1.46 mV at 20 ps, and 20 ps costs about
1.8 times 30 ps (61 s against 34 s for the 0.8 us run). A tighter trtol at 30 ps changed
nothing, since the step limit sets every step.

The 100 pF store at +5 dBm first started empty, as the clamp bench does. After 0.8 us VOUT
was only half way up (1.14 V at tt) and read 5.1 mV low at 30 ps, which is the 0.45% current
difference integrated over the charge, not a difference in where the clamp holds VOUT. That
form now starts at 1.7 V, as clamp_mismatch and the clamp bench's bursts do, so the run
covers the catch and the clamp's settling.

The 5 ps reference costs 4.5 to 6 times the 30 ps run (for example 174 s against 34 s for
the hold-capacitance run at -10 dBm at tt). A free run over a fixed time cannot see a run
that is cut short, which is what the slope check on every settled reading covers.

The trapezoidal rule also met two false starts that gear did not. An .ic on vout together
with the tester's source stopped code 3 at tt on a timestep too small at the first step, and
with only the hold nodes set, the plain Newton steps of the operating point found a false one
for code 5 (pgood's divider tap at 2.3 V with VOUT at 1.34 V). Both were seen only under
signoff's HSPICE compatibility mode. The harvest, efficiency and ripple decks now set only
the hold nodes and go straight to gmin stepping (`.option noopiter`), as clamp_mismatch
already did. The trim search in benches/trim.py still sets vout with .ic, which is worth
watching once it runs on the trapezoidal rule.

## Harvest from held runs

The harvest bench no longer lets VOUT settle on its own. Each run holds VOUT at a level
through the tester's 100 ohm, with the 100 kohm load in place, so the tester's current is
what the IP delivers beyond the load, and the settled VOUT is the level where that surplus
is zero. The straps are tied to vout through 1 kohm as in every other bench, so the trim
drivers draw from VOUT. A held run starts from hold nodes set for its level, the RF rises in
20 ns, and the surplus is read over the last 0.1 us of 0.3 us. It must pass the slope check
across 100 kohm with a time constant of 0.15 us, twice the slowest that the held runs
showed (about 70 ns at a code one off the tune). A surplus still falling is taken as far as
its slope goes in that time, so that a run cut short reads low.

The level is solved from two or three held runs. A first run at a guess, a second just
beyond the level that it predicts, and, when needed, a third from the quadratic through the
nearest three points, until two runs bracket the level closely ((V - low)(high - V) at most
3e-4 V2). The surplus falls ever faster with VOUT (about -20 uA/V at 1.25 V and -26 uA/V at
1.34 V at tt, code 4), so a chord between two levels crosses zero below the curve and the
level errs low, by about 0.1 mV at the bracket's width.

The best code is still the one with the lowest S11, taken from incident and reflected waves
(sacharvest.waves) at the port. A climb from code 4 (trim.climb) takes one held run a code,
at the level that the code before predicts. Every code within 0.5 dB of the lowest S11, and
code 4, is then solved to its settled level, the choice is made on the S11 of the run
nearest each level, and the chosen code is run once more at its level when no run lies within
3 mV of it, so that s11_db is read at the operating point. A code with no level above 0.8 V
(its surplus negative there, as a code whose VOUT cycles across the drivers' turn-on would
show) is reported as not settled and left out of the choice only while its S11 stays above the
chosen code's and its levels below it, as before.

With the held method the bench found, on the extracted rectifier and trim bank
(`signoff sim signoff/sacharvest.toml harvest --samples 0`, one run a corner, the bench as
committed in 25ebefd):

| Corner | Codes held | Chosen code | vout_v (V) | s11_db (dB), at VOUT | vout_code4_v (V) |
|---|---|---|---|---|---|
| tt | 3, 4, 5, 6 | 5 | 1.3439 | -18.23, 1.3441 V | 1.3358 |
| ss_cold | 3, 4, 5 | 4 | 1.2836 | -22.77, 1.2855 V | 1.2836 |
| ff_hot | 3 to 7 | 7 | 1.2972 | -13.57, 1.2970 V | 1.2721 |

The lowest S11 moved up by one code at every corner against the gear runs (4, 3 and 6).
Gear damps the network's resonance, and with the trapezoidal rule both the current and the
reflection at each code change. At ss_cold a first version of the held bench (two runs a
code) read code 3 at 1.2872 V and -17.3 dB, against 1.196 V for the same code with gear at
50 ps, so about 90 mV of the rise is the integration alone. At ff_hot the best code is now
the top of the range, as it is for the front-end trim search below.

The straps now draw the drivers' current from VOUT. That was not measured on its own. At
the 47 nA of a high strap's driver at 1.2 V and a surplus slope near 20 uA/V it is worth about
2 mV of VOUT for each strap that is high.

A detuned code settles more slowly in a held run. At tt, code 3 at 1.3 V still fell by 0.09
uA/us at 0.3 us, which is why the time constant of the check is 0.15 us.

## Efficiency

The efficiency bench solves the settled VOUT at code 4 for each load from 50 to 300 kohm in
the same way, from held runs with the load in place, and takes the output power as
V<sup>2</sup>/R. A held run gives what the IP delivers at its level whatever the load, so each
load starts from the runs of the loads before it.

## Ripple

The ripple bench keeps free runs, since the saw-tooth that its row was made for only shows
when VOUT is free. VOUT now starts near where each load settles (1.55 V for 300 kohm and
1.59 V for 1 Mohm, about 13 and 10 mV above the tt levels), the RF rises in 20 ns, and the
peak-to-peak of the RF-period means is read over 0.35 us after 0.3 us. That window holds a
whole period of the 0.28 us saw-tooth, and a slower one shows as drift, which the slope check
(time constant 0.4 us, seen in the tail from a start at 1.7 V) and the half-window drift check
refuse. From a start at 1.7 V the 300 kohm run at tt fell to its level within 0.3 us and then
crept up by under 1 mV with a time constant of about 0.4 us, and a start near the level
leaves that tail at a tenth of a millivolt. The ripple now reads about 0.1 mV, against 0.03
mV before, because part of that tail lies in the shorter window.

## Front-end model and cold start

The block runs of the model and coldstart benches (trim search on the front end, 16 grid
runs and the check run) use the common 20 ps trapezoidal step instead of their own 50 ps.
The check run, against which model_iout_error is judged, is 0.2 us long instead of 0.3 us and
must now pass the slope check (time constant 0.05 us across 100 kohm). The grid runs do not:
at 0.16 us their current is still falling at -13 and -11 dBm, by up to 10.7 mV across 100
kohm over 0.05 us at -13 dBm and 1.7 V (about 2% of 4.8 uA), and a run long enough to pass
would take about 0.25 us. They are inputs to a fit whose rms error is 2.5%, and a longer grid
would cost more than the bench's whole budget.

The figures after the change (`signoff sim signoff/sacharvest.toml model` and
`coldstart`, one run a corner):

| Corner | Trim code (current) | transistor_iout_ua | iout_ua | iout_error_pct | draw_ua | margin_ua | cold start (ms) |
|---|---|---|---|---|---|---|---|
| tt | 4 (16.30 uA) | 16.313 | 16.178 | 0.829 | 0.759 | 5.419 | 9.079 |
| ss_cold | 3 (15.11 uA) | 14.629 | 14.520 | 0.744 | 0.609 | 3.910 | 11.16 |
| ff_hot | 7 (17.48 uA) | 17.703 | 17.478 | 1.269 | 1.142 | 6.336 | 7.739 |

At ff_hot the front-end search now keeps code 7, where codes 6 and 7 deliver 17.465 and
17.476 uA, a tie within 0.07%. At 50 ps it kept code 6. The check point then moves with the
code, which is why the error at ff_hot rose from 0.87% to 1.27%.

## Figures before and after

BEFORE_AFTER

## Run times

CPU_TABLE
