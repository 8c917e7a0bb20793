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

RESULTS_TABLE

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

HARVEST_NOTES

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

MODEL_NOTES

## Figures before and after

BEFORE_AFTER

## Run times

CPU_TABLE
