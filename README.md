# sacharvest

sacharvest is a 915 MHz RF energy-harvesting front end on SKY130 for a batteryless
microcontroller. It takes a 50 ohm antenna feed through an off-core series inductor into
an on-core shunt MIM trim bank and a four-stage Dickson rectifier of diode-connected lvt
nfets and pfets, and charges VOUT, the microcontroller's rail. A shunt clamp holds VOUT
below 1.95 V at the strong end, and a power-good comparator with hysteresis releases the
microcontroller once VOUT has risen past 0.95 V. Every block runs from VOUT, so there is
no supply pin. The design point is -10 dBm of available power with VOUT at 1.0 V into
100 kohm.

```
 50 ohm feed --L1--+-- rf --+------------------- rectifier ---- vout --+-----------+---------+
  (source)  off-core, Q 50  |                                         |           |         |
                   |     trim_bank                                  divider      bias   store, load
                  pad       |  ^                    tap_rise <--------+           |    (off-core)
                   |       vss TRIM2..0             tap_fall <--------+           |
                  vss                               tap_clamp <-------+           |
                                                        |                         |
                                   vref --+--------> clamp <----------------------+
                                          |  (OTA, gate load, shunt on vout)      |
                                          +--------> pgood <----------------------+
                                                       |   (tap_rise / tap_fall)
                                                     PGOOD
```

## Results

Every figure below comes from one `signoff run` of each configuration inside `.ci/run` on a
clean clone of commit 9f80aef, held to two cores (`taskset -c 0,1`). In every bench the
rectifier and trim bank are their extracted layouts (capacitance only, Magic) with the
inductor and pad re-attached, and the divider, bias, clamp and power-good comparator are
their hand-written schematics with junction areas. The rectifier is the drawn one, with
pfet diodes on the hold nodes (signoff/pending, rectifier-nfet). signoff marks a row
"schematic" whenever any cell of its bench is simulated from its schematic, so every row of
the main configuration carries that mark. The RF rows (vout_m10dbm, s11_m10dbm, efficiency)
are the ones that the specification states on extracted transistors, and the RF path in
them is extracted. model_iout_error, model_margin and cold_start come from the fitted
front-end model (below). doc/datasheet.md gives the source of every row. The rectifier and
trim bank configurations ended SIGNOFF PASS. The main one ended SIGNOFF OPEN, not signed
off: device_stress failed at ss_cold, and fails at every corner for RF that arrives at
once, a case the clamp bench does not run; it is listed in signoff/pending. Every other
binding row is met, and the stretch efficiency row is missed, which gates nothing. Only
SIGNOFF PASS is signed off.

| Row | Limit | Unit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|---|
| vout_m10dbm | at least 1.0 | V | 1.3439 | 1.2836 | 1.2972 | met |
| s11_m10dbm | at most -10 | dB | -18.23 | -22.77 | -13.57 | met |
| vout_p5dbm | at most 1.95 | V | 1.8001 | 1.8339 | 1.7554 | met |
| clamp_phase_margin | at least 45 | deg | 74.24 | 67.9 | 76 (bound) | met |
| device_stress | at most 1.95 | V | 1.8886 | 2.0668 | 1.7667 | failed at ss_cold, and at every corner for RF that arrives at once, listed |
| pg_rise, mean -/+ 3 sigma of 30 samples | 0.91 to 0.99 | V | 0.9335 to 0.9728 | 0.9358 to 0.9748 | 0.9350 to 0.9757 | met |
| pg_hysteresis | 40 to 120 | mV | 85.82 | 88.07 | 83.81 | met |
| pg_low_at_start | at most 0.2 | V | 0.0093 | 0.0150 | 0.0048 | met |
| pg_slow_low | at most 0.2 | V | 0.0014 | 0.0053 | 0.00013 | met |
| pg_slow_rise | 0.91 to 0.99 | V | 0.9541 | 0.9556 | 0.9561 | met |
| pg_low_no_ref | at most 0.2 | V | 0.0020 | 0.0058 | 0.00026 | met |
| pg_brownout, worst of 30 samples | at most 0.2 | V | 0.000016 | 0.0000022 | 0.000015 | met |
| idle_current | at most 2 | uA | 0.9558 | | | met |
| whole_typical | at most 10 | us | 2.225 | | | met |
| whole_corners | at most 10 | us | 2.225 | 2.977 | 1.902 | met |
| cold_start_margin | at least 0 | uA | 5.914 | 4.406 | 7.099 | met |
| low_start | at most 25 | mV | 1.00 | 3.51 | 0.69 | met |
| settled_ripple | at most 10 | mV | 0.053 | 0.217 | 0.206 | met |
| clamp_mismatch, mean + 3 sigma of 30 samples | at most 1.95 | V | 1.8376 | 1.8680 | 1.7978 | met |
| efficiency (stretch) | at least 25 | % | 17.85 (100 kohm) | | | missed, gates nothing |
| model_iout_error | at most 10 | % | 1.544 | 1.630 | 1.661 | met, model against extracted |
| model_margin | at least 0 | uA | 5.314 | 3.785 | 6.435 | met, model |
| cold_start (stretch) | reported | ms | 9.121 | 11.228 | 7.660 | model |

The part is trimmed at 27 C, as production would do it. A tester holds VOUT at 1.0 V through
100 ohm, and the code that delivers the most current is kept. The search climbs from the
nominal code 4, 0.35 us a code, and takes the lower code on a tie. The whole and startup
benches run this search with the corner's process and passives and then run at the corner's
own temperature. The trimmed codes were 4 at tt, 3 at ss_cold and 6 at ff_hot. The harvest
figures (vout_m10dbm, s11_m10dbm) are at the code with the lowest S11 instead, which was 5
at tt, 4 at ss_cold and 7 at ff_hot. The model and coldstart benches run the same search on
the front end alone and found the same 4, 3 and 6. Every RF run integrates with the
trapezoidal rule at the largest step that agrees with a 5 ps reference within 1% of current
and 2 mV of VOUT: 20 ps where VOUT on the hold capacitance is read as a level, 30 ps for
currents with VOUT held, and 40 ps for VOUT on the 100 pF store (design notes, integration
of the RF benches). Against the earlier results, whose long benches ran gear at 50 ps, the
delivered current rose by about 8%. The whole IP's search moved up by one code at every
corner, onto the codes that the front-end search already found, and the harvest's best code
moved up by one as well. At ff_hot the harvest's best code is 7, the top of the range, where
S11 has 3.6 dB in hand; the tune is solved again with the nfet rectifier.

The figures carry two known offsets of the capacitance-only extraction. Series resistance
is not extracted, which the review puts at about 40 mV of VOUT at ss_cold, and Magic counts
about 4% too much capacitance in every MIM, which moves VOUT by about 1 mV.

cold_start_margin, low_start, settled_ripple, clamp_mismatch, pg_slow_low, pg_slow_rise,
pg_low_no_ref, pg_brownout and device_stress are the project's own rows. Everything still
open is listed, with its reason, in signoff/pending, and doc/design_notes.md says why.

Two benches changed after that run. The clamp_mismatch deck now straps code 0, the code
with the highest VOUT in the clamp screen, in place of code 4. The whole bench no longer
prints a made-up trip time when PGOOD does not rise, so that its rows then count the run as
unmeasured. Both ran inside .ci/run on a clean clone of commit b9ad851 (below):
clamp_mismatch gave 1.83760, 1.86808 and 1.79789 V, 0.02 to 0.04 mV above the figures in the
table, and whole_corners 2.225, 2.977 and 1.902 us, as in the table.

![VOUT and S11 against trim code](doc/harvest_codes.png)

![Start-up margin against VOUT](doc/startup_margin.png)

![Cold start into 100 nF on the model](doc/datasheet_coldstart.png)

The first two plots are drawn by doc/plots.py and the cold-start plot by doc/datasheet.py,
all from the same run (`make plots` and `make datasheet` after `make test`). The harvest plot
shows S11 at each code that the bench's climb held, and VOUT at the codes that it solved
to their level.

## Layout

The rectifier and trim bank are drawn by short klayout.db scripts (layout/rectifier.py,
layout/trim_bank.py, with the layer table in layout/sky130.py), and every bench simulates
their capacitance-only extraction by Magic, with the inductor and pad re-attached in the
testbench. Each cell has its own configuration of kind analog (signoff/rectifier.toml,
signoff/trim_bank.toml), which runs DRC in Magic and in the kit's KLayout deck, LVS with
netgen, the extraction, and one block row at tt, ss_cold and ff_hot. The other blocks are
simulated from their schematics.

The rectifier's eight diode units sit in one row in one orientation, with field-poly
dummies beside the end fingers. The four pump MIMs are identical, in one orientation, on one
met3 plate that is the whole of rf, and the four hold MIMs sit below on a vss plate. The
pfet diodes each have their own n-well tapped to their cathode.

![Rectifier layout](doc/layout_rectifier.png)

The bank's switched units are 1, 2 and 4 copies of one 2.90 um MIM, interleaved in one row
(2-1-2-0-2-1-2) with the fixed unit at its left end, inside a ring of 19 dummies whose plates
are both on vss. The fixed unit takes a dummy's place and has none outside it, which costs
little because its value is trimmed out with the rest of the tune. The three drivers are one cell placed three times, each under its switch.

![Trim bank layout](doc/layout_trim_bank.png)

Both cells have zero DRC errors in Magic and in the kit's KLayout deck and match their
schematics in LVS (clean-clone run). The sign-off DRC does not report the kit's rule
diff/tap.23, hvi at least 0.18 um from any diff or tap outside it, which the kit's KLayout deck
holds among its front-end rules (switched off as the kit ships it), so layout/hvi_clearance.py
checks it on both cells in pytest. The only hvi, over the 5 V threshold device in each trim
driver, ends 0.18 um from the substrate tap below it; the rectifier has none. The trim_step
figures are from a later `signoff run signoff/trim_bank.toml`, after its bench was changed
to feed rf through the 50 ohm source, the inductor and the pad. Its rf had rested on a 100 Mohm resistor before, which let
leakage lift rf and gave 12.43 fF at tt and 9.00 fF at ff_hot. Most of the rectifier's extracted wiring is Magic's
count of met4 over met3 inside the MIMs.

| Cell | Area (um2) | Extracted wiring (fF) | Block row | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|---|
| rectifier | 6170 | 425 | rectifier_vout, at least 1.0 V | 2.263 | 1.953 | 2.606 |
| trim_bank | 1883 | 165 | trim_step, at least 5 fF | 12.76 | 15.17 | 10.04 |

A planted slip in the rectifier script, each pump capacitor's riser taken from the hold link
beside it (tests/faults/rectifier_pump_riser.patch), must fail LVS, and signoff checks that
it does. The pictures are drawn by doc/layout_plot.py (`make layout-plots`).

## Ports

| Port | Direction | Range | Notes |
|---|---|---|---|
| rf | inout | up to about 1.2 V peak | rectifier input and trim bank; the off-core inductor connects here |
| vout | output | 0 to 1.95 V | harvested rail and supply of every block; the clamp balances at 1.77 V |
| vss | ground | 0 V | substrate |
| vref | input | 0.600 V | reference, fed through 10 kohm in every testbench; must be valid above VOUT 0.5 V |
| trim0, trim1, trim2 | input | vss or vout | static straps, binary weighted; code 4 (trim2 high) is nominal |
| pgood | output | 0 to vout | high once VOUT has risen past 0.95 V, low again below 0.87 V |

## Blocks

| Cell | File | What it is |
|---|---|---|
| trim_bank | ip/trim_bank.spice, layout/trim_bank.py | one fixed unit and switched units of 1, 2 and 4 copies of one 19 fF MIM, each switched branch grounded through an lvt bottom-plate switch whose driver holds it off until its strap passes about 0.69 V |
| rectifier | ip/rectifier.spice, layout/rectifier.py | four Dickson stages; diodes with a pump-node cathode are nfet_01v8_lvt (16/0.35 um, 2 fingers) on vss, those with a hold-node cathode pfet_01v8_lvt (32/0.35 um, 4 fingers) in their own n-well on that cathode; 0.6 pF pump MIM with the bottom plate on rf, 1 pF hold MIM |
| divider | ip/divider.spice | 65 res_xhigh_po units in segments of 22, 19, 4 and 20 with MIM speed-up capacitors, 0.3 uA at 1.2 V |
| bias | ip/bias.spice | 50 nA beta-multiplier with start-up, a copy for pgood and a clamp current that rises smoothly with VOUT through 50 kohm of source degeneration |
| clamp | ip/clamp.spice | five-transistor OTA on tap_clamp against vref, with a tail 18 times the bias cell's clamp current, driving an nfet_01v8 shunt through a 100 kohm gate load |
| pgood | ip/pgood.spice | NMOS pair with lvt loads, tap_rise or tap_fall chosen by PGOOD, an output held low until a VOUT detector trips, and an lvt output pull-down for fast brown-outs |
| sacharvest | ip/sacharvest.spice | top level, connections only |

The off-core parts of a testbench are in benches/package.spice: the 50 ohm source, L1 of
77.62 nH with the series resistance of Q 50 at 915 MHz, and a 50 fF pad estimate.

## Matching

L1 and the bank come from loss-aware matching synthesis. The benches/largesignal.py run
(`make largesignal`) drives the rectifier alone at several RF peaks and takes its input as
a parallel R and C from the fundamentals of the input voltage and current
(doc/largesignal_tt.txt). At VOUT 1.05 V into 100 kohm the rectifier is 4.890 kohm in
parallel with 217.0 fF and takes 66.6 uW. The L-network from 50 ohm with the inductor's
series resistance in the solve then needs 77.62 nH and 169.5 fF added to the rectifier's
own capacitance, and loses 0.85 dB in the inductor. A lossless solve would ask for
85.56 nH and 133.0 fF, which is outside the S11 window of about 7%.

That table was made on the first rectifier, all nfets on the schematic with estimated wire
loads, and L1 has been kept since. On the drawn cells the bank's fixed unit re-centres the
codes instead, and the best S11 is -18.23 dB at tt and -13.57 dB at ff_hot (clean-clone
run), which leaves 3.6 dB of margin at ff_hot, at code 7, the top of the range.

The solver is `python3 -m sacharvest.match l|t|pi`. For example,

    python3 -m sacharvest.match l --f 915e6 --load-r 200 --load-c 1p

prints `q = 1.732051`, `l_series = 1.506363e-08` and `c_shunt_added = 5.063631e-13` among its
figures. `sacharvest.waves` takes large-signal S11 from incident and reflected waves at
the 50 ohm port and efficiency from averaged currents, and `sacharvest.phase` estimates
the clamp's phase margin from a period-averaged step.

## Front-end model

Cold start into 100 nF takes milliseconds, hundreds of thousands of RF periods, so it runs on
an envelope model of the front end (model/frontend.va, compiled by OpenVAF with `make
model`). Its pav pin carries the available power in dBm, and it pushes the front end's
current into vout. On every call it solves the L-network for the rf peak: the series arm
(50 ohm, L1 and its loss) and the shunt (pad, trim bank at its code, rectifier) leave a part
of the EMF on rf, and each diode of the ladder then sees alpha times that peak less its
eighth of VOUT. The read-outs rp, cp and s11 give the block's input as a parallel R and C and
the S11 at the feed. The same equations are in sacharvest/frontend.py, which fits them.

The model and coldstart benches each fit the model at their corner, since benches share no
results. A fit runs the front-end trim search at 27 C, a small-signal sweep of the bank
against VOUT, and 16 runs of the extracted bank and rectifier with VOUT forced (-13, -11, -7
and +5 dBm at 0.3, 0.8, 1.2 and 1.7 V). The model bench then compares the compiled model
with a longer transistor run at 1.0 V and -10 dBm, a point outside the fit. Below -13 dBm
and above 1.7 V the model extrapolates, and within about 10 mV of the bank switches' snap
(0.60 to 0.72 V) it can be 20% low. doc/design_notes.md gives the fit's history.

The model is refitted from whatever rectifier is built, so its agreement row cannot catch a
slip in the rectifier. The row model_margin holds the model's own current at 1.0 V and
-10 dBm to the 100 kohm load plus the IP's draw there, measured in the same bench. A planted
slip, every pump capacitor on its stage's hold node in both the schematic and the layout
(tests/faults/rectifier_pump_on_hold.patch), must fail that row, and signoff checks that it
does.

Records too long for CI use the model (`make -j2 records`, about 6 minutes): VOUT and
efficiency against available power from -20 to +5 dBm into 100 kohm, and the clamp's catch
and step response on a 100 nF store. Their tables are in doc/records/, with the run and the
commit that made them.

## Using it

The project needs ngspice, OpenVAF, the SKY130 PDK under $PDK_ROOT, Python 3 with the
packages in requirements.txt, and `signoff`, the sign-off tool that judges every row. All Python
packages named in the specification (numpy, scikit-rf) are served by the registry, so no
substitute was needed.

| Command | What it does |
|---|---|
| `make` | the whole bench at tt: trim search, then -10 dBm at the trimmed code onto 100 pF from 0.85 V, and the low start; prints when PGOOD rose and VOUT as the run stopped |
| `make test` | pytest, then the layouts, then `signoff run` on each configuration in signoff/ |
| `make largesignal` | the rectifier's large-signal input table and the L-network it asks for |
| `make layout` | the GDS of the drawn cells under build/gds (never committed), from layout/*.py |
| `make layout-plots` | the layout pictures in doc/ |
| `make model` | the front-end model compiled for ngspice, build/model/frontend.osdi (never committed) |
| `make -j2 records` | the model's long records, collected into doc/records/ |
| `make plots` | the datasheet plots from the last `signoff run` |
| `make integration` | every RF bench's circuit at its step against a 5 ps trapezoidal reference, at tt and ss_cold, outside CI (about 25 CPU minutes a corner) |
| `make -j8 crossings` | each block's shortest benches at the crossings of process, temperature and passives (benches/crossings.toml), outside CI |

While designing, one bench at one corner is run with
`signoff sim signoff/sacharvest.toml BENCH --corner tt`. The rectifier and trim bank are
simulated from their extracted layouts, so `make layout` must come first. Their schematics
carry no wire loads, so RF benches run with `--schematic` are detuned by about four codes
and are not representative.

## Testbenches

| Bench | Kind | What it does | RF step | CPU a corner |
|---|---|---|---|---|
| harvest | command | -10 dBm into 100 kohm, straps through 1 kohm to vout or vss; VOUT held through 100 ohm for 0.3 us at a time, and the level where the IP's surplus beyond the load is zero solved from two or three held runs; a climb from code 4 by S11, then every code within 0.5 dB of the lowest and code 4 solved; S11 from incident and reflected waves at the chosen code's level | 20 ps | 207 to 477 s |
| clamp | command | +5 dBm onto a core held at 1.70 V at each of the eight codes (screen), then at the worst code: an empty 100 pF store, a burst onto 1.0 V with a 10 mV vref step and RF removal, and a -3 dBm step; an empty store at the worst device-stress code too; peak VOUT, device voltages, phase margin, droop | 40 ps | 757 to 846 s |
| whole | command | trim search at 27 C, then every block at the corner's temperature and trimmed code, -10 dBm, 100 pF from 0.85 V with 100 kohm, until PGOOD has risen; then the low start at the same code: VOUT from 0.3 V on the hold capacitance into 100 kohm, against the level kept from above solved from held runs | 40 ps store, 30 ps search, 20 ps low start | 673 to 749 s |
| startup | command | trim search at 27 C, then VOUT forced at 10 levels from 0.1 to 1.0 V, finer near the trim drivers' turn-on, each from its own operating point, current beyond load and IP draw less what a falling current can still lose in 3 us | 30 ps | 708 to 893 s |
| model | command | front-end trim search at 27 C, bank sweep and 16 block runs of the extracted bank and rectifier, fit, then the compiled model against a transistor run at 1.0 V and -10 dBm, and the IP's draw there with no RF | 30 ps | 143 to 153 s |
| coldstart | command | the same fit, then the model with the divider, bias, clamp and pgood from VOUT 0 V into 100 nF and 100 kohm at -10 dBm, time to PGOOD | 30 ps | 135 to 150 s |
| efficiency | command | -10 dBm at code 4 into 50 to 300 kohm, the settled VOUT of each load solved from held runs, V2/R over the available power | 20 ps | 377 s (tt only) |
| ripple | command | -10 dBm at code 4 into 300 kohm and 1 Mohm from just above each load's level, settled peak-to-peak of the RF-period means over 0.35 us | 20 ps | 140 to 196 s |
| clamp_mismatch | deck | whole IP at code 0 with no RF on a store held at 1.7 V, then a source behind 20 kohm that gives at least 200 uA up to 1.95 V within 0.05 us, more and faster than the rectifier at +5 dBm; 100 pF and 100 kohm; peak VOUT once settled | 1 ns, no RF | 1.8 to 5.3 s a sample |
| pgood | deck | divider, bias, clamp and pgood, VOUT through 1 kohm to 0.85 V in 10 us, then 2 mV/us up to 1.02 V and down to 0.8 V | no RF | 1.2 to 2.1 s a sample |
| pgood_slow | deck | the same four cells, VOUT from 0 to 1.05 V over 10 ms | no RF | 3 s |
| pgood_no_ref | deck | the same four cells, VOUT from 0 to 0.90 V over 4 ms with vref at 0 V until VOUT reaches 0.5 V | no RF | 1 to 2 s |
| pgood_brownout | deck | the same four cells, VOUT held at 1.2 V with PGOOD high, then falls to 0.4 V in 1 us and in 10 us, 4 us at 0.4 V after each; gear at 50 ns | no RF | 0.7 to 1.8 s a sample |
| idle | deck | whole IP, no RF, VOUT ramped to 1.2 V through 100 ohm, current averaged over 40 to 60 us once settled | no RF | 3 s (tt only) |
| rectifier_block | deck, signoff/rectifier.toml | extracted rectifier alone, 915 MHz at 1.0 V peak through 50 ohm into 100 kohm from precharged stages, VOUT over the last 100 RF periods | 20 ps | 4 to 8 s |
| trim_block | deck, signoff/trim_bank.toml | extracted bank alone with its straps from a 1.0 V VOUT, capacitance on rf at 915 MHz at each code and the smallest step | AC | 2 to 3 s |

The CPU times are the spans of each run folder, from its first file to its last write, in
the clean-clone run of the results above, one ngspice thread a run; a sample is one run of a
mismatch bench. The mismatch samples of pg_rise, clamp_mismatch and pg_brownout run at every
corner. CI (.ci/run) installs what it uses, runs `make test` (pytest, the layouts and the
model, then `signoff run` on each configuration) and prints signoff/pending.

On a clean clone of commit 9f80aef with an empty HOME, held to two cores with `taskset -c
0,1`, the whole of .ci/run took 92 min 36 s of wall time and exited 0. The main
configuration's rows took 170.3 CPU minutes by their run folders' spans and its two planted
faults 7.0 more (398 s and 20 s), 177 in all. That misses the budget of two cores: at most
90 CPU minutes for the main configuration, no bench over 8 minutes at a corner (clamp, whole
and startup pass it at every corner), and .ci/run within 70 minutes. The machine of that run
took 73 to 83 s for a deck (the hold-capacitance run at tt, 30 ps, 0.8 us) that took 34 s on
the machine where the benches were timed while they were being cut; scaled by that ratio the
main configuration would take about 74 to 82 CPU minutes there, an estimate that was not
run. A later clean clone of commit b9ad851, with the same benches, took 89 min 28 s under
`taskset -c 0,1` and 170 CPU minutes for the main configuration, with clamp, whole and
startup at 680 to 839 s a corner; its signoff verdicts were those above. The budget stands in
signoff/pending (cpu-budget) with its three attempts, and the design notes give the run times
of each attempt.

## Documents

doc/datasheet.md is the datasheet for the microcontroller team: ports, trim, every row at
every corner with its source, and the main curves. Its table and plots are written by
doc/datasheet.py from a signoff run (`make datasheet`), here the clean-clone run above.
doc/records/ holds the model's long records with the runs that made them.
doc/design_review.rst holds the review findings with the cases that cover them, and
doc/design_notes.md the failures met while designing, with cause and fix.
