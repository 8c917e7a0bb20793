Design review
=============

The plan was reviewed before design work by reviewers who saw only the specification and
the plan. A second review read the plan alone, without simulating, and a third ran decks
of its own on the plan as changed for the rectifier. A fourth review had only the
specification, the plan and the repaired circuit, and ran decks of its own on the repairs.
Each finding below names the case that failed, how much it matters, what was changed and
which run shows the change. Rows marked *open* are on the pending list.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Clamp loop at +5 dBm and 100 pF with a nanoamp OTA: crossover near 25 MHz against a
       gate pole near 1 MHz and a divider-tap pole at 10 to 18 MHz, so the phase margin is
       negative.
     - blocks two rows
     - Speed-up MIM across the divider segments, resistive gate load, OTA current that
       turns on above VOUT 1.6 V, shunt sized from the measured current.
     - clamp_phase_margin at every corner, steps at +5 and -3 dBm
   * - R2
     - Hysteresis inside the comparator puts the rising trip at 0.95 V plus half the
       hysteresis, and mean plus 3 sigma reaches 1.02 V.
     - blocks pg_rise
     - One-sided hysteresis from the divider: tap_rise until PGOOD is high, tap_fall
       after. Pair and loads of at least 4 um2.
     - pg_rise (30 samples a corner), pg_hysteresis
   * - R3
     - An nfet pair with pfet_01v8 loads has 30 to 70 mV of drain-source voltage at
       ss_cold and VOUT 0.91 V.
     - blocks pg_rise at ss_cold
     - NMOS pair with pfet_01v8_lvt loads.
     - pg_rise and pg_hysteresis at ss_cold
   * - R4
     - A well-damped loop shows under 0.5 mV of overshoot on a 31 mV step, below the RF
       ripple, so a margin from overshoot is undefined.
     - voids clamp_phase_margin
     - Second-order fit of the period-averaged step, 76 degrees reported as a bound when no
       overshoot shows, step only after VOUT has settled.
     - tests/test_phase.py (damping 0.42, 0.6, 1.0, 1.5 and bad input), clamp_phase_margin
   * - R5
     - A clamp bench that starts near the settled level never sees the catch, the
       drop-out or the device stress.
     - survival unchecked
     - Clamp bench starts from an empty store and reports the maximum from RF-on, the
       peak device voltage and the droop after RF is removed.
     - vout_p5dbm, device_stress
   * - R6
     - With the off-core store, tau is 5.5 us and a short harvest run reads its own start
       guess.
     - wrong figure
     - Hold capacitance only, each code held 2.5 us (over 8 tau), and the bench fails if
       VOUT still moves by more than 2 mV in the last 0.1 us.
     - harvest
   * - R7
     - An extracted rectifier of 20 fingers a device multiplies harvest's CPU time past
       its time-out.
     - CI time
     - At most 8 fingers a device (2 are used).
     - CPU times in the README; the drawn rectifier is not built yet
   * - R8
     - Bodies on the cathode forward-bias each diode by 0.15 V in reverse and the chain
       leaks 0.7 to 1.6 uA.
     - blocks idle_current
     - Bodies on vss (see R11 and S3), so no junction is forward biased in reverse.
     - idle_current
   * - R9
     - At ss_cold the whole run from 0.85 V can take 8 to 16 us to reach the trip.
     - risk to whole_corners
     - VOUT at code 4 must exceed the highest rising trip by 40 mV at every corner.
     - whole_corners (open at ss_cold)
   * - R10
     - Divider grid, trim switch sizing corner, vref below VOUT 0.5 V, a rectifier fault
       that the model's agreement cannot see.
     - minor
     - 65-unit divider, switches sized at ss_cold with the gate at 1.0 V, benches feed
       vref as min(0.6 V, VOUT) where VOUT starts low. The model and its fault are not
       built yet.
     - pgood, pgood_slow, startup; model pending
   * - R11
     - A body on its source puts the well-to-drain junction in anti-parallel with each
       diode, and VOUT never passes 0.57 V.
     - blocks every row
     - Body never on the source. The plan's body on the anode was compared with bodies on
       vss once the deep n-well parasitics were added (S3), and bodies on vss won.
     - vout_m10dbm; comparison in the design notes
   * - R12
     - The rectifier's input is near 5.5 kohm at a 0.8 V peak, so the match and the
       capacitance budget change.
     - blocks two rows
     - The large-signal table feeds the loss-aware synthesis, which sets L1 at 79.16 nH and
       asks 110 fF of the bank at code 4. The rectifier measures 5.1 kohm in parallel with
       216 fF, above the plan's 0.1 pF, which the bank absorbs.
     - doc/largesignal_tt.txt, vout_m10dbm, s11_m10dbm
   * - R13
     - With the balance point at 1.85 V the OTA has only 31 mV at its input before VOUT
       reaches 1.95 V.
     - blocks vout_p5dbm
     - Balance at 1.773 V (22/65), shunt sized at 1.5 times the measured current.
     - vout_p5dbm, clamp_phase_margin
   * - R14
     - Trim switches gated from VOUT lose Q and range, and below 0.5 V the bank drops
       about a quarter of the shunt capacitance.
     - up to 1.1 dB
     - lvt switches at 0.4 um a fF, LSB counted with the off capacitance. The stall that
       this causes during a cold start is S1.
     - harvest at ss_cold, startup
   * - R15
     - MIM tolerance on a 200 fF bank moves the shunt capacitance by as much as the S11
       window, so a corner can pass at its best code and miss at code 4.
     - risk to whole_corners
     - The bank's MIM is a minority of the shunt capacitance (about 95 of 379 fF at code
       4). harvest prints VOUT at code 4 beside the best code's. *Open*: the best code
       still spans 2 to 7 over corners (C1).
     - harvest, whole_corners

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Result and fix
     - Covered by
   * - S1
     - Cold start at code 4: the code-4 switch only turns on as VOUT passes its
       threshold, where its branch is lossy and detuned, so VOUT can stall below the
       trip. The whole run starts at 0.85 V and misses this.
     - blocks a cold start
     - Held. With units of 22, 44 and 89 fF a harvest run from 0.55 V at code 4 settled
       at 0.59 V, and the startup bench (VOUT forced in steps, straps on VOUT) found
       -0.48 uA at 0.6 V at tt. Fixed at tt with lvt switches and units of 15, 30 and
       60 fF. *Open* at ss_cold, where code 4 is detuned (C1).
     - cold_start_margin (project row)
   * - S2
     - The rf node has a DC path to 0 V through L1 and the source and swings to -0.8 V,
       so a limiter nfet on rf conducts on every negative half-cycle.
     - up to 0.7 dB
     - Held. A scratch deck at -10 dBm, tt, VOUT held at 1.0 V, put 65.6 uW into a directly
       connected 12 um limiter and left the rectifier 12.8 uW. Through a 40 fF MIM the
       limiter took 0.017 uW. The limiter is left out, since device_stress holds without
       it (1.905 V at ss_cold), and the bank and synthesis carry no limiter capacitance.
     - clamp bench, device_stress
   * - S3
     - The deep n-well parasitics of an isolated p-well (p-well, deep n-well and
       substrate junctions and the vertical npn with its collector at VOUT) are in no
       simulation.
     - blocks vout_m10dbm
     - Held, and worse than the case said. With the npn counted at the cathode's area the
       body-at-anode rectifier gave only 0.19 to 0.44 V at RF peaks of 0.8 to 0.9 V. The
       rectifier now has bodies on vss and no deep n-well.
     - vout_m10dbm; comparison in the design notes
   * - S4
     - The pgood bench ramps VOUT in 10 us, too fast to show a pull-up leakage or a bias
       that stays at zero current.
     - hides a false PGOOD
     - Held for the bench. A second bench ramps VOUT from 0 to 1.05 V over 10 ms.
     - pg_slow_low and pg_slow_rise (project rows)

Review of the changed rectifier
-------------------------------

The rectifier's bodies moved from the anode to vss (S3), and the measured input changed
the bank. A reviewer who saw only the specification and the changed plan ran decks of
its own on the kit's models.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Result and fix
     - Covered by
   * - C1
     - Code 4 at the corners. The best code is 3 at ss_cold and 5 at ff_hot. At ss_cold
       code 4 gave 0.973 V, 17 mV under the highest rising trip.
     - risks whole_corners
     - Held, and worse in the project's own bench: with the straps on VOUT a detuned code
       weakens its own switches, and code 4 at ss_cold collapses to 0.61 V (harvest) and
       0.63 V (whole). *Open*: the best code spans 1 to 5 over corners, wider than the
       S11 window, see the design notes.
     - harvest prints code 4 beside the best code; whole_corners
   * - C2
     - The sensitivity budget leaves out the IP's own draw. With 1.1 Mohm of IP load beside
       100 kohm the rectifier needs about 70 uW at tt and 76 uW at ss_cold for 1.05 V,
       against 64.6 uW after the budgeted network loss. The measured network loses only
       0.74 to 0.83 dB.
     - risks vout_m10dbm at ss_cold, extracted
     - Held. The budget is carried in the design notes with the IP's draw and the measured
       loss. The reserve for extraction is what remains at ss_cold.
     - harvest at every corner; extracted harvest once the rectifier is drawn
   * - C3
     - The stated devices give 117 fF at the rectifier input, not 175 fF.
     - risks s11_m10dbm at ff_hot
     - Wrong for the cell as built. The other 57 fF are the estimated pump bottom plates
       (4 x 12 fF, on the pump nodes and so seen at rf through the 0.6 pF pumps) and 8 fF
       of rf wiring, which the reviewer did not have. They must be confirmed by the drawn
       rectifier.
     - doc/largesignal_tt.txt; extracted harvest later
   * - C4
     - With bodies on vss the top diode's gate sits 2.56 V above its body at tt (VOUT
       1.77 V, rf at 1.0 V peak) and 2.73 V at ss_cold with VOUT at 1.95 V. The body at
       the anode kept this at 0 V.
     - risks device_stress
     - Held, and the clamp bench found the same on xd6 (2.31 V gate to body at ss_cold).
       device_stress counts every gate voltage, body included. xd6 and xd8 now sit in
       their own p-wells with the body on the anode and the deep n-well on their own
       cathode, which leaves their npn with no collector voltage. device_stress is then
       1.905 V at ss_cold.
     - device_stress (clamp bench)

Review of the first circuit
---------------------------

These cases were read from the first clean-clone sign-off run of the transistor circuit
and from reruns of its decks. Every one failed on the schematic with its estimated wire
loads. The figures after each fix come from ``signoff sim`` runs of the named bench on the
schematic.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Result and fix
     - Covered by
   * - V1
     - ss_cold, -10 dBm, codes 4 to 7 settle at VOUT 0.61 to 0.64 V with S11 near -14 dB.
       At code 4 the bank takes 31.7 uW of the port's 96.6 uW, because a bottom-plate
       switch gated from its strap (VOUT) is half on, a resistor near its unit's reactance.
     - traps a cold start
     - Each switch has a driver that holds its gate at vss until the strap passes 0.69 V
       (0.72 V at ss_cold, 0.60 V at ff_hot, DC) and then drives it to the strap, with a
       diode that returns the gate to the strap when the driver is unpowered. VOUT settled
       from 0.3 V and from 1.0 V at the trimmed code differ by 0.72 mV at tt, 1.85 mV at
       ss_cold and 0.27 mV at ff_hot (startup, clean-clone run). The driver's long pull-ups
       are built of l 5 segments, because the model swung floating nodes of l 20 stacks
       below vss (design notes). The turn-on was lowered after the review of the repaired
       circuit (W1 below).
     - row low_start and cold_start_margin (startup) at every corner
   * - V2
     - vout_m10dbm at ss_cold is 0.953 V at the best code. About 1.0 V needs -9.8 dBm, and
       tt has 0.27 dB in hand. Of 99.3 uW at the port the rectifier gets 73.5 uW, the bank
       4.3 uW and the inductor about 21.5 uW.
     - blocks vout_m10dbm at ss_cold
     - Three recorded attempts (pump capacitors turned over and a re-centred bank, drivers on
       the trim switches, diodes of 16/0.35 um with L1 at 77.62 nH) took ss_cold to 0.9997 V
       at its best code 3. Scratch sweeps of the rectifier alone moved its input power by a
       few percent at most, and the wells of xd6 and xd8 that device stress needs cost about
       10 uW. The later bias and power-good repairs raise the IP's draw, and the row reads
       0.986 V at ss_cold in the clean-clone run. *Open*, listed with its figure.
     - vout_m10dbm (harvest) at every corner; the attempts in the design notes
   * - V3
     - -10 dBm into 300 kohm at tt, hold capacitance only: VOUT saw-tooths between 1.47
       and 1.68 V with a period near 0.28 us, because about 21 uA of clamp current switched
       on at VOUT 1.61 V with no hysteresis.
     - wrong rail under a light load
     - The VOUT detector and its switch are gone. The clamp current comes from a long pfet
       on the bias core's gate node with 50 kohm of source degeneration, so it rises
       smoothly with VOUT (about 1.1 uA at 1.77 V at ss_cold), and the OTA's tail is 18
       times that current. VOUT into 300 kohm now settles at 1.48 V at tt.
     - row settled_ripple (ripple bench, 300 kohm and 1 Mohm) at every corner; the
       efficiency sweep includes 300 kohm again
   * - V4
     - whole_corners at code 4: at ss_cold the best code is 2, VOUT collapses to about
       0.64 V and PGOOD never rises. The part is trimmed, so code 4 at every corner is not
       how it is used.
     - blocks whole_corners
     - The whole and startup benches first run a production trim search: VOUT held at
       1.0 V by a tester supply through 100 ohm, the corner's process and passives at
       27 C, one 0.6 us run a code, and the code that delivers the most current into VOUT,
       found by a climb from code 4 (the lower code on a tie). The bench prints it as
       trim_code and then runs at the corner's own temperature. The codes are 4, 2 and 6 at
       tt, ss_cold and ff_hot. *Open* at ss_cold, where VOUT reaches 0.948 V by 10 us at
       code 2 (the shortfall of V2).
     - whole_typical, whole_corners, cold_start_margin, low_start; trim codes in the
       README
   * - V5
     - The pump capacitors' bottom plates (about 12 fF each) sat on the pump nodes and
       divided the pump swing.
     - wrong sizing, small
     - Turned over, so the 48 fF of bottom plate sits on rf and is absorbed by the match.
       The rectifier alone at ss_cold needed 77.7 uW for 1.0 V against 77.8 uW before
       (scratch sweep), and its input capacitance rose by 7 fF.
     - vout_m10dbm and s11_m10dbm (harvest) at every corner
   * - V6
     - The best codes 2, 4 and 7 already reached the range's edges on the schematic, and
       extraction adds capacitance on rf, which moves every best code down.
     - risks vout_m10dbm once extracted
     - Units of 19, 38 and 76 fF with no fixed part, a step of about 15 fF at tt (17 fF at
       ss_cold, 12 fF at ff_hot). The best codes are now 3 at ss_cold, 4 at tt and 6 at
       ff_hot (harvest), so there are three codes below and one above to spare, and the
       capacitance that extraction adds moves the codes towards the middle.
     - vout_m10dbm and s11_m10dbm (harvest, every code printed) at every corner
   * - V7
     - The clamp's set point was never run under mismatch. The loop gain is only about 4,
       so the OTA's and divider's offsets reach VOUT almost threefold, against 66 mV of
       margin at ss_cold.
     - risks vout_p5dbm
     - A short clamp deck (+5 dBm onto a core running at 1.7 V) runs 30 fixed-seed samples
       a corner. The larger tail of V3 lowered the settled VOUT at ss_cold from 1.873 to
       1.817 V, and mean plus 3 sigma is 1.816, 1.845 and 1.777 V at tt, ss_cold and
       ff_hot (clean-clone run), so no change of loop gain was needed.
     - row clamp_mismatch (30 samples, 3 sigma) at every corner
   * - V8
     - benches/clamp.py carried its own ngspice runner and environment reader beside
       benches/rfbench.py.
     - upkeep
     - clamp.py runs on rfbench.py, which gained the log reader and the period means that
       clamp.py needs. The trim search lives in benches/trim.py on the same helper.
     - tests/test_rfbench.py, tests/test_clamp_bench.py, tests/test_ripple.py,
       tests/test_trim_search.py
   * - V9
     - vref at 0 V below VOUT 0.5 V, VOUT 0 to 1.05 V over 4 ms, no RF: the comparator reads
       "above" once the bias runs, and PGOOD follows VOUT to 0.496 V at tt and 0.500 V at
       ff_hot.
     - breaks the PGOOD-low requirement
     - A VOUT detector in pgood (standard-vt pfet with its gate on vss, against half the
       bias current) enables the pull-down of pgood_b only above VOUT 0.62 to 0.78 V.
       Until then a long lvt pfet holds pgood_b at VOUT, so PGOOD stays low whatever the
       comparator reads.
     - row pg_low_no_ref (pgood_no_ref bench) at every corner
   * - V10
     - VOUT 1.2 to 0.4 V in 1 us: the 100 nA comparator flips only near VOUT 0.6 V, and
       the minimum standard-vt pull-down, with its gate at VOUT, leaves PGOOD at 0.67 V
       (tt) and 0.70 V (ss_cold).
     - breaks the PGOOD-low requirement
     - 300 nA tail, short second-stage gates, a 3:1 stack limit and an lvt output
       pull-down of 4 um. Mismatch moved the figure by up to 80 mV with a 2 um pull-down,
       so the row runs 30 samples at each corner. With a 200 nA tail one sample at ss_cold
       still gave 0.246 V once the samples ran at every corner (design notes).
     - row pg_brownout (pgood_brownout bench, falls of 1 us and 10 us) at every corner
   * - V11
     - +5 dBm onto a running core at VOUT 1.0 V, ss_cold, 100 pF: VOUT reaches 1.961 V and
       the code-4 switch's drain to gate 1.983 V, because the clamp current waited for the
       VOUT detector. The clamp bench started only from an empty store.
     - breaks vout_p5dbm and device_stress
     - The clamp current has no detector to wait for (V3). The clamp bench takes the
       worst of the empty-store start and bursts onto a core settled at 1.0 and 1.2 V.
     - vout_p5dbm and device_stress at every corner

Review of the repaired circuit
------------------------------

This review covered the changes made for the cases above: the trim drivers, the 16/0.35 um
rectifier with L1 at 77.62 nH, the smooth clamp current, the power-good repairs and the
trim search. It ran forced-level decks of the whole IP, DC sweeps of one driver
and single ``signoff sim`` runs on the schematic with its estimated wire loads. It did not
run the trim search at tt or ss_cold, a tt part trimmed at 27 C and used at 0 C or 70 C, a
transient cold start into a 100 nF store, the clamp and ripple benches, the power-good
mismatch rows or the drivers' turn-on under mismatch.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Result and fix
     - Covered by
   * - W1
     - VOUT forced at one level from its operating point, -10 dBm: the all-off bank gives
       -0.23 uA beyond 100 kohm at 0.775 V at tt, below the drivers' DC turn-on of
       0.782 V, so a slow cold start stalls near 0.765 V and PGOOD never rises. At ss_cold
       it balances at 0.816 V against a turn-on of 0.822 V. The start-up bench stepped VOUT
       every 1.2 us in one run, faster than the drivers follow, and read +2.68 uA at 0.80 V
       at ss_cold where the settled state gives +0.32 uA.
     - traps a cold start
     - The threshold device is l 3, for a DC turn-on of 0.69, 0.72 and 0.60 V at tt,
       ss_cold and ff_hot, below the level that the all-off bank reaches at every corner
       and crossing (0.75 V at ss_cold_low_rc). The start-up bench runs each level from its
       own operating point, in 25 mV steps from 0.65 to 0.85 V. The least margin below
       0.95 V is then +1.22 uA at ss_cold (0.90 V, clean-clone run). At 1.0 V ss_cold gives
       -0.18 uA, the rectifier's shortfall of vout_m10dbm, listed as open.
     - cold_start_margin (startup) at every corner; the design notes' level runs
   * - W2
     - The README gave the sign-off run as 7 min 40 s and 45 min of CPU, and its bench
       table had no CPU figures, while one whole run at ff_hot took 644 s and one
       clamp_mismatch sample 38.8 s.
     - upkeep
     - The CPU time of every bench and the CI time are taken from the clean-clone run
       and given in the README. With the sample rows at every corner the runs had to be
       shortened, and CI took 29 min 54 s and then 25 min 42 s (design notes, run times).
     - README testbench table

The review also found sound, from its own runs: the code picked at 27 C and used at
70 C (whole at ff_hot, code 6, PGOOD at 4.16 us), the trim search's choice at ff_hot (code 6
leads by 0.25 uA, against up to 0.07 uA of error from a window that is not a whole number
of RF periods), PGOOD at +5 dBm into an empty 100 pF store (at most 18 mV until the bias
runs), the all-off state at ff_hot, the clamp burst onto a core at 1.7 V without
mismatch (1.818 V at ss_cold) and idle_current (0.823 uA at tt).

The start-up bench's new level runs then led to one more repair. low_start at the crossing
ss_cold_low_rc came to 25.26 mV, because the bias core's start-up device, fed from pb into
nb, left the core under 5 nA for 5 us after a fast rise at ss, 0 C. It now pulls pb to vss,
and low_start is 5.65 mV there (design notes, bias start on a fast rise).

Review of the drawn cells
-------------------------

This review ran on a copy of the tree with the rectifier and trim bank as first drawn: xd6
and xd8 as nfets in isolated p-wells over deep n-well, and the bank with its fixed unit. It
rebuilt the harvest bench's per-code decks on Magic's netlist and edited that netlist for
each variant, and ran the trim search directly. It ran Magic's antenna check on both
layouts. It did not run the clamp, whole or start-up benches on the extracted cells, the
junction variant at tt and ff_hot, resistance extraction at tt and ff_hot, latch-up rules,
mismatch or current densities at +5 dBm.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Result and fix
     - Covered by
   * - W3
     - Magic extracts no device for the p-well to deep n-well junction of xd6 and xd8, only
       8.7 fF across each diode, while the kit's junction model at the drawn 43 um2 and
       28.6 um gives 30.7 fF at 0 V and 22.6 fF at 1 V reverse. With 28.1 fF across each
       diode and 87 fF from hold3 and vout to vss, ss_cold at code 2 gives 0.999 V and
       -11.5 dB against 1.118 V and -22.1 dB as extracted, and the best code moves down by
       one. The kit's junction diodes stopped every transient with a timestep too small.
     - false pass
     - Every diode whose cathode is a hold node is now an lvt pfet in its own n-well with
       gate, drain and body on that hold node, so the well junction lies from a hold node
       to vss. No isolated p-well is left, and no junction that Magic leaves out lies
       across a diode (design notes, drawn cells).
     - vout_m10dbm and s11_m10dbm on the extracted cells
   * - W4
     - The harvest bench stopped at ss_cold, because code 5 never settled (VOUT cycling) and
       its S11 raised a not-periodic error, so vout_m10dbm and s11_m10dbm had no figure.
     - no figure
     - A code that does not settle is reported and left out only while no late window of it
       reaches the chosen code's S11 and its VOUT stays below the chosen code's; otherwise
       the bench fails. Short tests cover the choice both ways.
     - harvest at every corner; tests/test_harvest_choice.py
   * - W5
     - At ss_cold a code two or more steps above the tune leaves VOUT cycling (code 5:
       0.67 to 0.93 V), because the drivers switch the units off below their turn-on and
       on again above it. A part strapped there never reaches PGOOD at 0 C, where the
       all-off bank alone would settle at 0.98 V. No row fails, because the 27 C trim
       stays within one code of the 0 C tune.
     - mis-strapped part
     - Open: turn-off hysteresis in the drivers larger than the VOUT step when a unit
       switches, with a row that PGOOD stays low or VOUT settles at every code. Listed in
       signoff/pending.
     - not yet
   * - W6
     - With the junctions of W3 counted, the trim search at 27 C picks code 0 at ss, so no
       code is left below it.
     - trim range
     - After the pfet change the best codes on the extracted cells are 4, 3 and 6 at tt,
       ss_cold and ff_hot (harvest) and 3, 2 and 5 (trim search at 27 C), each at least one
       step inside 0 to 7 (clean-clone run).
     - README trim codes at each corner
   * - W7
     - Magic counts met4 over met3 inside every MIM at 84 aF/um2, although the top plate
       shields it: 24.9 fF on each pump capacitor, 41.4 fF on each hold capacitor and
       0.71 fF on each bank unit. Removing it at ss_cold, code 2, gives 1.1166 V against
       1.1179 V.
     - known offset
     - Kept in the judged netlist as a known offset of about 4% on every MIM; it moves the
       figures by about 1 mV.
     - none
   * - W8
     - Capacitance-only extraction hides series resistance. The bank extracted with
       resistance costs 25 mV at ss_cold (node nets 35 to 69 ohm); 367 ohm of distributed
       gate resistance on each 8 um diode finger contacted at one end costs 18 mV.
     - optimistic by about 40 mV
     - Open: contact the diode gates at both ends and give the bank risers more cuts. The
       plan judges the cells on capacitance only, and the figures in the README carry this
       offset.
     - none
   * - W9
     - Each bank branch reaches its switch through one via1 and one via2: bit 2 at 1.2 V rf
       peak carries 0.37 mA rms against the kit's 0.29 mA average for one via1. Arithmetic
       only, not simulated.
     - reliability
     - Open: two by two cuts at the bank risers, with W8.
     - none

The review found sound, from its own runs: Magic's antenna check on both layouts, the bank's
units (identical 2.90 um squares in the order 2-1-2-0-2-1-2 inside a dummy ring), body taps
within 1.6 um of every diode, and injection from the p-well to deep n-well junction
(32 nA at 0.5 V forward).

Review of the changed rectifier
-------------------------------

A second review took the pfet diodes at xd6 and xd8, the fixed unit and the first form of
the harvest rule, on a copy with the redrawn layout. It ran the harvest and start-up benches
at ss_cold and harvest at ff_hot on the extracted cells, harvest at ss_cold with
``--schematic``, and its own deck at +5 dBm into an empty 100 pF store with a kit pnp beside
each pfet. It did not run harvest at tt, the clamp bench, cold start at ff_hot, the whole and
efficiency benches or mismatch. xd2 and xd4 became pfets after this review.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Result and fix
     - Covered by
   * - X1
     - The first rule chose by S11 but left a code out by its VOUT, so at ss_cold_low_rc a
       code 5 still moving at -22.03 dB, below code 4's VOUT, would have been dropped
       without an error and the row judged at code 4.
     - wrong code
     - A code is left out only while no late window of it reaches the chosen code's S11
       and its VOUT stays below the chosen code's; the case is a test.
     - tests/test_harvest_choice.py
   * - X2
     - With the wire loads gone from the schematics, ``--schematic`` harvest runs are
       detuned by about four codes (ss_cold picks code 7 at 1.095 V).
     - testing hazard
     - The RF benches are judged on the extracted cells only; the README says that
       ``--schematic`` runs of them are not representative.
     - README
   * - X3
     - The same cycling as W5 at codes 5 to 7 at ss_cold, with peaks of 0.934 V, 4 mV below
       the lowest power-good trip sample, so PGOOD could chatter on such a part (not run).
     - mis-strapped part
     - As W5.
     - not yet

The review found sound: the pfets' source-to-well junction at +5 dBm (0.665 V peak at
RF-on, 22 uA peak and 0.9 uA mean into the substrate with a kit pnp of 1.7 times the drawn
source area, and settled VOUT 1.7509 V against 1.7514 V without it), at most 1.44 V of
reverse gate-to-source voltage on the pfets, code 0 at 0.97 V above the drivers' turn-on,
and the start-up margin at ss_cold (+1.92 uA at 1.0 V, trim code 2).

Review of the final rectifier
-----------------------------

A third review took the rectifier with every even diode a pfet. It ran its own decks on the
extracted netlist at ss_cold: VOUT forced at 1.0 V and 0.1 V at -10 dBm, with and without a
bound on the pfets' body-source voltage and with a kit pnp beside each pfet, and the clamp
bench's empty-store run at +5 dBm at codes 2, 3 and 4 with every device pair recorded. It
ran the cold-start case at ff_hot as well. It did not run DRC or LVS, the whole, harvest or
start-up benches, stress at ff_hot, the lateral npn or latch-up.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Result and fix
     - Covered by
   * - Y1
     - Every pfet conducts with its source junction forward-biased by up to 0.53 V, beyond
       the kit's validated body-source range of -0.1 V. With the body voltage held at that
       edge through a probe source in the run only, the margin at ss_cold, code 2, VOUT
       1.0 V falls from +2.91 to +1.10 uA. xd1 reaches +0.565 V against the nfet's +0.3 V,
       as before the change.
     - model range
     - Open: a recorded design run with the bound at every corner and the crossings, and
       wider pfets if a row fails under it. The design notes no longer say that the pfets
       have no body effect. Listed in signoff/pending.
     - not yet
   * - Y2
     - The pump-side junctions of the nfets, body on vss, reach 2.70 V reverse at +5 dBm
       (xd7, ss_cold, the same at codes 2, 3 and 4), beyond the kit's validated
       body-source range of -1.95 V for 1.8 V nfets. The clamp bench prints body_stress_v,
       but no row holds it.
     - unchecked stress
     - Open: a project row on body_stress_v with the junction's written limit. Listed in
       signoff/pending.
     - not yet

The review found sound: device_stress at codes 2 and 3 (1.846 V) against code 4 (1.842 V)
at ss_cold, the vertical pnp of each pfet at a cold start (margin 16.07 against 16.19 uA at
0.1 V at ss_cold, 19.84 against 20.60 uA at ff_hot, with a kit pnp of 1.66 times the drawn
source area), and the n-well to substrate junction (about 23 fF from a hold node to vss,
beside 1 pF). It noted that swapping the pfets' anode and cathode strips would take a third
off the anode-to-well capacitance, which was not simulated.

Review of the drawn circuit
---------------------------

A clean-clone run of the drawn circuit (every configuration SIGNOFF PASS, 30 min 7 s on
8 cores) was read against the specification and the plan, and the clamp bench's empty-store
run was repeated at every strap code. Six findings came out of it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Result and fix
     - Covered by
   * - D1
     - The four diodes with a hold-node cathode are pfet_01v8_lvt, although the specification
       names diode-connected nfet_01v8_lvt throughout. Their source junctions conduct
       forward-biased by up to 0.53 V, outside the kit's validated range, and no vertical
       pnp from source to substrate is in the netlist.
     - departs from the specification
     - *Open*: all eight diodes go back to nfet_01v8_lvt with the rectifier's next
       revision, and the pfet rectifier's figures are kept in the design notes as a
       recorded attempt.
     - not yet (rectifier-nfet in signoff/pending)
   * - D2
     - The harvest bench drove the straps from behavioural copies of VOUT, so the trim
       drivers' current (47 nA a high strap at tt, 1.2 V) never came out of VOUT in the
       bench that judges vout_m10dbm and s11_m10dbm.
     - optimistic
     - The straps are tied to vout or vss through 1 kohm, as in every other bench.
     - harvest
   * - D3
     - The main configuration took about 225 CPU minutes by its run folders' spans. On a
       two-core machine .ci/run would pass the two hours that a landing allows.
     - blocks landing on two cores
     - Budget of 90 CPU minutes for the main configuration, no bench over 8 minutes at a
       corner, and .ci/run within 70 minutes under ``taskset -c 0,1``.
     - README, run times; .ci/run timed on two cores
   * - D4
     - The long RF benches integrated with gear at 50 ps. Against a 5 ps trapezoidal run of
       the whole IP with VOUT held at 1.0 V (tt, -10 dBm) they delivered 8% less current. The
       harvest bench also settled from above (1.25 V), so a run cut short read high.
     - wrong figures
     - Every RF run integrates with the trapezoidal rule, chosen against the 5 ps reference
       for each bench: 20 ps where VOUT on the hold capacitance is read as a level, 30 ps for
       currents with VOUT held, 40 ps for VOUT on the 100 pF store. Lower-limit rows approach
       from below or read the current with VOUT held, and every settled reading checks its
       final slope.
     - ``make integration``; tests/test_rfbench.py
   * - D5
     - The README's block diagram showed an rf limiter, which was never built.
     - documentation
     - The diagram shows the IP as built.
     - README
   * - D6
     - The clamp bench judged vout_p5dbm and device_stress at code 4 only. From an empty
       store at +5 dBm the largest unit's off switch (xbank.x50) sees up to 2.05 V drain to
       source at codes 0 to 3 at tt and ff_hot, and codes 3 and 2 are what tt and ss_cold
       parts are trimmed to.
     - survival unchecked
     - The clamp bench screens all eight codes with +5 dBm onto a core at 1.70 V and judges
       its survival rows at the worst code for each figure. The bank's figure did not
       reproduce: the old bench tied the straps as for code 4 whatever the deck's straps were,
       and with the straps as strapped the largest driver reads at most 0.31 V (tt, code 0).
       The screen found a real excess instead. With the store at 1.70 V the top rectifier
       diode (xrect.x9, pump4 to hold3) holds 1.62 V before RF arrives and reaches 2.068 V at
       ss_cold. *Open*: the rectifier that bounds this state comes with the nfet rectifier.
     - clamp; device_stress in signoff/pending
   * - D7
     - Found later: +5 dBm arriving at once onto a core at 1.70 V takes the top rectifier
       diode over 1.95 V at every corner; the clamp bench ramps RF over 0.2 us.
     - survival unchecked
     - *Open*.
     - stress-rf-at-once in signoff/pending

Review of the plan for accurate benches and the nfet rectifier
--------------------------------------------------------------

One fresh reviewer, given the specification and the plan's work ahead, worked cases by hand
and found five faults. Each changed the plan.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Result and fix
     - Covered by
   * - P1
     - At ss_cold the rectifier must turn 75 uW into 10.6 to 11.1 uW at VOUT 1.0 V. A scratch
       run with isolated p-wells kept only 0.78 of the output power (1.118 to 0.986 V), so
       the budget came out 0.25 to 1.7 dB short, and it had no line for threshold drop or
       capacitor tolerance.
     - blocks vout_m10dbm at ss_cold
     - *Open*: the sensitivity budget carries the specification's four contributors and the
       measured ones, each measured on the nfet rectifier, and a shared deep n-well at VOUT
       is one of the arrangements to measure.
     - not yet (rectifier-nfet in signoff/pending)
   * - P2
     - Capacitance-only extraction hides series resistance, about 40 mV of VOUT at ss_cold,
       so a layout reading 1.000 to 1.040 V passes vout_m10dbm and is below 1.0 V with its
       resistance.
     - optimistic by about 40 mV
     - *Open*: the resistance is estimated from the drawn geometry, its drop measured in a
       copy of the extracted netlist, and a project row holds VOUT at -10 dBm to 1.0 V plus
       that drop.
     - not yet (layout-resistance in signoff/pending)
   * - P3
     - 100 plus 30 CPU minutes take 65 minutes on two cores before any build, DRC, LVS or
       test, so 70 minutes could not hold, and the cuts were to be tuned on a rectifier that
       charges the store three to four times faster than the nfet one.
     - blocks landing on two cores
     - 90 CPU minutes for the main configuration and 20 for the Pi variant, no bench over
       8 minutes at a corner; the cuts are timed again with the nfet rectifier. *Open*: the
       clean-clone run of commit 9f80aef under ``taskset -c 0,1`` took 177 CPU minutes and
       92 min 36 s, with clamp, whole and startup over 8 minutes at every corner, on a
       machine that ran a reference deck 2.2 to 2.4 times slower than the one where the
       cuts were timed.
     - README, run times; .ci/run timed on two cores; cpu-budget in signoff/pending
   * - P4
     - With an inductor of Q 5 an exact match is not the least loss: into 4.9 kohm the
       L-network loses 7.59 dB matched, 6.59 dB with S11 at most -15 dB and 6.09 dB at
       -10 dB.
     - wrong rated power for the Pi variant
     - *Open*: the synthesis maximises transducer gain under an S11 bound; it comes with the
       Pi variant.
     - not yet (pi-variant in signoff/pending)
   * - P5
     - A fine reference with the same start and duration cannot see a run cut short. At
       ss_cold a 100 pF run started 20 mV above its level and stopped at 2 us reads 13 to
       14 mV high.
     - optimistic
     - Lower-limit rows approach their level from below or read the current with VOUT held,
       and every settled reading fails when its final slope times the run's slowest time
       constant exceeds 2 mV.
     - rfbench.settled and its tests; harvest, startup, whole
