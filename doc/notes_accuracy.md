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
its slope goes in that time, so that a run cut short reads low. These runs are the held
form of the integration table with the load in place and a faster RF rise, whose current
agreed within 0.15% at 20 ps, and the level that they solve is what the hold-capacitance form
reads within 1.5 mV.

The level is solved from two or three held runs: a first run at a guess, a second just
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
V<sup>2</sup>/R. A held run gives what the IP delivers at its level whatever the load, so a
load takes the earlier loads' runs that lie within 0.1 V of its first level. The first level
is sqrt(P R) with P = 17.5 uW, but no higher than 1.5 V, because the loads from 150 kohm up
all settle near the knee of the clamp current (1.46 to 1.54 V at tt). The bracket may be
wider than harvest's (1e-3 V2), which reads VOUT at most about 2 mV low, 0.3% of the
efficiency. At tt this took nine held runs:

| Load (kohm) | 50 | 100 | 150 | 200 | 300 |
|---|---|---|---|---|---|
| VOUT (V) | 0.8027 | 1.3360 | 1.4589 | 1.5015 | 1.5359 |
| Efficiency (%) | 12.89 | 17.85 | 14.19 | 11.27 | 7.86 |

## Ripple

The ripple bench keeps free runs, since the saw-tooth that its row was made for only shows
when VOUT is free. VOUT now starts a little above where each load settles at the corner, the
RF rises in 20 ns, and the peak-to-peak of the RF-period means is read over 0.35 us after
0.3 us. That window holds a whole period of the 0.28 us saw-tooth, and a slower one shows as
drift, which the slope check (time constant 0.4 us) and the half-window drift check refuse.

The start levels come from these runs, because one start cannot suit every corner. Into 300
kohm VOUT settles at 1.537 V at tt, 1.602 V at ss_cold and 1.428 V at ff_hot. From a start at
1.7 V the 300 kohm run at tt fell to its level within 0.3 us and then crept up by under 1 mV
with a time constant of about 0.4 us. From the tt start of 1.55 V, ff_hot fell 0.12 V and was
still rising by 5.5 mV/us at 0.65 us, which the slope check refused. A start that no longer
suits a changed design fails the same way, so it can't pass unnoticed.

| Corner | Start, 300 kohm and 1 Mohm (V) | Settled (V) | Peak-to-peak (mV) |
|---|---|---|---|
| tt | 1.545, 1.588 | 1.5368, 1.5801 | 0.037, 0.053 |
| ss_cold | 1.61, 1.66 | 1.6016, 1.6502 | 0.185, 0.217 |
| ff_hot | 1.435, 1.485 | 1.4277, 1.4670 | 0.026, 0.206 |

The ripple reads up to 0.22 mV, against 0.03 to 0.07 mV before, because the shorter window
after a near start still holds a little of the approach. That errs high, far below the 10 mV
of the row.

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

Before is the README's clean-clone run of commit 845fb79 for the rows, and our own runs of the
unchanged model, coldstart and ripple benches of commit c333ce0 for their other figures. The
unchanged harvest and efficiency benches were not run again (33 and 10 CPU minutes), so their
figures beside the rows are not known from before. After is one run a corner of each bench as
described above. Every figure rests on the extracted rectifier and trim bank, and model_*
and cold start on the fitted model.

| Figure | tt before | tt after | ss_cold before | ss_cold after | ff_hot before | ff_hot after |
|---|---|---|---|---|---|---|
| harvest best code | 4 | 5 | 3 | 4 | 6 | 7 |
| harvest.vout_v (V) | 1.294 | 1.3439 | 1.196 | 1.2836 | 1.271 | 1.2972 |
| harvest.s11_db (dB) | -16.3 | -18.23 | -18.7 | -22.77 | -12.4 | -13.57 |
| harvest.vout_code4_v (V) | 1.294 | 1.3358 | | 1.2836 | | 1.2721 |
| efficiency, best load | 100 kohm | 100 kohm | | | | |
| efficiency.efficiency_pct (%) | 16.65 | 17.85 | | | | |
| efficiency at 50, 150, 200, 300 kohm (%) | | 12.89, 14.19, 11.27, 7.86 | | | | |
| ripple.ripple_mv (mV) | 0.029 | 0.053 | 0.068 | 0.217 | 0.034 | 0.206 |
| ripple, VOUT at 300 kohm and 1 Mohm (V) | 1.526, 1.5713 | 1.5368, 1.5801 | 1.5678, 1.6237 | 1.6016, 1.6502 | 1.427, 1.4672 | 1.4277, 1.467 |
| model and coldstart trim code | 4 | 4 | 3 | 3 | 6 | 7 |
| model.transistor_iout_ua | 16.331 | 16.313 | 14.598 | 14.629 | 17.743 | 17.703 |
| model.iout_ua | 16.157 | 16.178 | 14.450 | 14.520 | 17.591 | 17.478 |
| model.iout_error_pct (%) | 1.062 | 0.829 | 1.014 | 0.744 | 0.858 | 1.269 |
| model.fit_rms_pct (%) | 2.401 | 2.476 | 2.160 | 2.266 | 2.131 | 2.091 |
| model.draw_ua | 0.759 | 0.759 | 0.609 | 0.609 | 1.104 | 1.142 |
| model.margin_ua | 5.398 | 5.419 | 3.840 | 3.910 | 6.487 | 6.336 |
| coldstart.time_ms | 8.942 | 9.079 | 10.961 | 11.16 | 7.600 | 7.739 |
| coldstart.vout_at_trip_v (V) | 0.9532 | 0.954 | 0.9561 | 0.9562 | 0.957 | 0.9569 |

The harvest and efficiency figures rose with the current, as expected of the trapezoidal
rule, and the harvest's best code moved up by one (above). At tt the code-4 VOUT rose by 42 mV
and the efficiency into 100 kohm with it (VOUT<sup>2</sup>/R over 100 uW is 17.85% at 1.336 V).
The ripple's VOUT rose by 9 to 11 mV at tt and by 26 to 34 mV at ss_cold for the same
reason, and stayed within 1 mV at ff_hot. Its peak-to-peak rose because the shorter window
after a near start holds a little of the approach.

The model's currents moved by under 0.5% except at ff_hot, where the trim code moved. The front-end
search's currents at 0.16 us rose by 1.2 to 2.2% at 20 ps (code 4 at tt 16.11 to 16.30 uA,
code 3 at ss_cold 14.83 to 15.11 uA), while the check run, which is settled, moved by under
0.3%, so the 50 ps step mostly changed how far the short runs had come. The cold start
took 1.5 to 1.8% longer at every corner with the model fitted on the 20 ps grid, which we
did not trace further. The draw at
ff_hot rose from 1.104 to 1.142 uA with code 7, whose three straps are all high.

The planted rectifier fault (tests/faults/rectifier_pump_on_hold.patch applied to a plain
copy of the tree, rectifier.gds rebuilt, `signoff sim signoff/sacharvest.toml model --corner
tt`) still fails model_margin at -10.85 uA. model_iout_error reads 9.97% there, because the
broken rectifier delivers 0.004 uA and the model -0.096 uA, and the error is taken against
1 uA. It is not the row that the fault names.

## Run times

CPU time of one run of each bench, user and system seconds of single-thread runs on the
shared machine (/usr/bin/time around `signoff sim ... --samples 0`). Before is the README's
clean-clone run (run-folder spans) and, for model, coldstart and ripple, our own run of the
unchanged benches of commit c333ce0.

| Bench | Before | tt | ss_cold | ff_hot | Budget a corner |
|---|---|---|---|---|---|
| harvest | 10.4 to 11.5 min | 1.9 min | 1.7 min | 3.7 min | 4 min |
| efficiency | 9.6 min (tt) | 2.9 min | | | 4 min |
| ripple | 4.0 to 4.3 min, 2.8 to 3.2 min in our runs | 1.4 min | 1.4 min | 1.3 min | 2 min |
| model | 1.6 to 1.7 min, 1.2 to 1.3 min in our runs | 2.4 min | 2.7 min | 2.6 min | 1.5 min, not met |
| coldstart | 1.4 to 1.6 min, 1.1 to 1.2 min in our runs | 2.1 min | 2.3 min | 2.3 min | 1.5 min, not met |
| integration (outside CI) | | 24 min | 24 min | | |

The model and coldstart benches do not fit their budget. Their 16 grid runs of 0.16 us take
about 60% of the time, the trim search three to five more such runs, and at 20 ps every block
run costs about 1.8 times what it did at 30 ps and about twice what it did at 50 ps. A
shorter grid run reads the weak-power currents further from settled (above), and fewer grid
points would weaken the fit that cold start rests on, so we left both as they were.

The harvest bench at ff_hot held codes 3 to 7 and solved codes 4 and 7, eleven held runs
in all, and is the closest to its budget. The integration bench's CPU is that of its
20 ps pass, with the references that it took from the 30 ps pass counted at their first
cost.
