# Design notes

Each entry is a failure met while designing, with its cause and the fix. Figures name the
run that gave them and come from the schematic unless said otherwise.

## Rectifier body connection

The plan put each diode's body on its anode, in an isolated p-well over a deep n-well
at VOUT. The four-terminal nfet model holds none of the well's parasitics, so we added
the p-well to deep n-well junction, the deep n-well to substrate junction and the vertical
npn (cathode as emitter, p-well as base, deep n-well at VOUT as collector) before choosing.
The comparison was run with scratch decks outside the project: the rectifier alone,
driven by an ideal sine at tt, 100 kohm load, 1.5 us, devices of 20 um in two fingers at
l = 0.15 um and 0.4 pF pump capacitors. The input power for VOUT 1.05 V is interpolated
between swept RF peaks.

| Body connection | Input power for 1.05 V | Note |
|---|---|---|
| anode, no well parasitics | 56 uW | the plan's figure, not buildable |
| anode, npn of 1 um2 emitter a device | 67 uW | |
| anode, npn at the cathode's 6 um2 | not reached | VOUT 0.19 to 0.44 V at peaks of 0.8 to 0.9 V |
| vss, no deep n-well | 64 uW | first choice |
| vss, with xd6 and xd8 in wells of their own (below) | 67 uW | chosen, from `make largesignal` with the cell's own wire loads |

The npn takes current from VOUT into each cathode on every conduction peak, since its
base-emitter junction is the forward-biased diode itself. At the real emitter area it
undoes the pump. A first deck with the kit's p-well to deep n-well diode in place of the
npn also failed, with the time step collapsing within 30 ns, because the diode model's
series resistance is near zero. Bodies are now on vss, which the plan names as the
fallback.

With bodies on vss the top diode's gate (pump4) reaches VOUT plus the RF peak, 2.6 V
above its body at +5 dBm, which a review of the changed rectifier found. That diode alone
now sits in an isolated p-well with its body on its anode and its deep n-well on its own
cathode (vout). Its npn then has no collector voltage. In the same scratch sweep this
costs 1.7 uW (65.6 against 63.9 uW for 1.05 V). Putting every even diode in such a well,
each deep n-well on its own cathode, cost 8 uW, because each well's junction capacitance
sits across its diode.

## Rectifier input power

The Dickson rectifier needs about 67 uW at its input for VOUT 1.05 V into 100 kohm at tt
(`make largesignal`, doc/largesignal_tt.txt), against the 50 uW that the plan's budget
asks for. With the IP's own draw of about 1 uA beside the load, a review deck put the
need at 70 uW at tt and 76 uW at ss_cold, while the network measured in harvest loses only
0.7 to 0.8 dB instead of the budgeted 1.9 dB. What is left at ss_cold is the reserve for
extraction. Each diode passes the full 10.5 uA output current, so the input power is close
to 8 times that current times the RF peak (0.85 V). Wider diodes (40 um), larger pump
capacitors (1 pF) and a longer channel (0.25 um) were tried in the same scratch sweep, and
none lowered the power for 1.05 V by more than 2 uW. The next step is a lower drop at the
conduction peak, for example through a gate bias on each diode taken from the chain.

## Harvest bench start

The first harvest bench ran every code in one run from VOUT 0 V. At code 4 VOUT stopped
at 0.596 V, and the same code later in the run reached 1.0 V, so each reading depended on
the code before it. The straps follow VOUT, so a detuned code weakens its own switches.
Every code now has its own run, with VOUT held at 1.0 V through a bench switch until the
RF envelope is up. Without that hold, the hold capacitance lost half its charge into the
load during the 0.2 us rise, and code 4 again settled at 0.59 V.

## Cold start at code 4

The harvest runs above show the stall of the second review's first case. Near VOUT 0.6 V
the code-4 switch is barely on, so its branch is lossy and the bank is short of its
code-4 capacitance. The startup bench forces VOUT in steps with the straps on VOUT and
measures what the rectifier gives beyond the load and the IP's draw. With units of 22, 44
and 89 fF it found -0.48 uA at 0.6 V at tt, so a cold start could stop there.

The units are now 15, 30 and 60 fF with a larger fixed part. A code-4 unit that is still
off then detunes the match by about 48 fF instead of 71 fF, and the startup bench at tt
finds its least margin, 0.3 uA, at VOUT 1.0 V and 2.0 uA at 0.65 V. The range is still
seven steps of 12 fF.

## Trim range over corners

The best code moves from 1 at ss_cold through 3 at tt to 5 at ff_hot (harvest, with the
36 fF fixed part), which is about 60 fF and wider than the S11 window of about 25 fF on
either side. Code 4 can't serve all three corners. At ss_cold a code-4 run that starts at
1.0 V collapses to about 0.64 V, because the detuned match lowers VOUT, which weakens the
switches and detunes it further. The rising trip is never reached, so whole_corners fails
at ss_cold. The next step is a bank whose centre follows the rectifier's capacitance
over corners, or a rectifier whose input capacitance moves less.

## Clamp and bias

A first start-up pull-up in the bias (five lvt devices) out-sourced its pull-down above
VOUT 1.25 V, so the kick device stayed on and the bias drew 0.58 uA at 1.95 V (scratch DC
sweep). The pull-down is now 4/1 um and the pull-up ten long lvt devices in series.

The clamp current first came from a 100:1 mirror fed by a 22 nA branch. When its output
switch closed, the mirror's gate was dragged down and took about 4 us to recover, far
slower than the RF-on edge. It is now a 600 kohm resistor from VOUT behind a pfet switch.

With a long gate-to-vss stack as the VOUT detector, and the bias core still off at RF-on,
the clamp woke only at 2.4 V and VOUT peaked at 2.63 V. The detector is now a short pfet
on the core's gate node against a 0.45 uA sink, which reads "on" while the core is off,
and a 20 fF capacitor starts the core on a fast edge.

The divider's capacitive ratio at tap_clamp is 0.29 against 22/65 resistive, and the
comparators' inputs lower it further, so on the RF-on edge the clamp acted near 2.0 V.
An 8 fF trim capacitor from vout to tap_clamp inside the clamp restores the ratio. Its
value depends on the input load of pgood and the clamp.

An nmos input pair with no tail current still passed 0.58 uA at 1.2 V from the mirror
through the pair into the gate resistor. A pmos pair with a pmos tail leaks 91 pA. The
pmos pair has about half the gain, so the nmos mirror is skewed 4.5 to 8 to pre-bias the
gate to 0.53 V at balance.

At -3 dBm the shunt carries only a few microamps, so VOUT follows the slow self-biasing of
the off trim switches, and a step after a 1.75 V start found VOUT still moving by 6 mV
(clamp bench at tt). That run starts at 1.80 V and steps at 3.0 us.

## Power-good comparator

PGOOD first rose at VOUT 0.45 V on the 10 us ramp (pgood bench, tt), because the output
was taken on the tap side and an unbiased comparator reads "above". The output is now on
the vref side. PGOOD then reached 0.32 V at VOUT 0.34 V through the lvt pull-up of the
output driver while its input lagged VOUT, so the pull-up is a standard-vt pfet.

With a bias stuck at zero current, the lvt loads' leakage beat the dead tail and PGOOD
floated up to 0.44 V at tt and 0.39 V at ff_hot (pgood_slow with a leaking bias stand-in).
The pull-down of the stage before the driver is now limited by a copy of the bias
current, so no bias current means no rising PGOOD.

The first hysteresis was 148 mV at tt. The fall trip was 30 to 50 mV late because the
output node carried 30 fF from a long gate and the comparator's gain is only about 55.
A shorter gate and a doubled tail bring it to 89 to 97 mV.

A pgood run with a late bias gave a rising trip of 0.968 to 0.995 V over 30 samples at
ss_cold, above the 0.99 V limit, because ibias_pg was only 2.3 nA at VOUT 0.95 V on the
10 us ramp. The bias core now starts earlier, and the same row gives 0.939 to 0.976 V.

## VOUT near the clamp current's turn-on

The efficiency bench at tt found VOUT into 300 kohm still moving by 43 to 82 mV after
3 us, swinging between about 1.54 and 1.64 V. That is where the bias turns the clamp
current on (1.61 V at tt), so the shunt and the detector appeared to cycle. The next
section confirms the cause and gives the fix, after which 300 kohm settles again.

## Clamp current without a step

The first bias switched the clamp current on through a VOUT detector (a pfet on nb against
a 0.45 uA sink, an inverter and a pfet switch in front of a 600 kohm resistor). At -10 dBm
into 300 kohm with the hold capacitance only (efficiency bench, tt) VOUT saw-toothed
between about 1.46 and 1.69 V with a period near 0.28 us. About 21 uA of OTA tail current
came on at 1.61 V, more than the rectifier gives into that load, so VOUT fell until the
detector let go and then climbed back. The same detector was slow the other way. With the
core running at VOUT 1.0 V (ss_cold, 100 pF, 100 kohm) a +5 dBm burst took VOUT to 1.961 V
and the code-4 switch's drain to gate to 1.983 V before the detector tripped near 1.92 V.

The detector is gone. The clamp current now comes from a long pfet with its gate on nb and
50 kohm of source degeneration, so it rises smoothly from a few nA at 1.2 V to about 1.1 uA
at 1.77 V at ss_cold. The clamp's tail mirror was raised from 12 to 18 times that current,
and its copy to twice, so that pbias follows a fast VOUT edge. Scratch sweeps of the whole
IP with VOUT ramped slowly and no RF gave these bias currents into the clamp:

| VOUT | tt | ss_cold |
|---|---|---|
| 1.2 V | 3.4 nA | 0.4 nA |
| 1.5 V | 306 nA | 101 nA |
| 1.77 V | 1.59 uA | 1.06 uA |
| 1.85 V | 2.05 uA | 1.49 uA |

With this cell the 300 kohm case settles at 1.477 V at tt (ripple bench), and the
burst from 1.0 V at ss_cold peaks at 1.818 V (clamp bench). The cost is that the clamp now
draws a few microamps from VOUT between 1.4 and 1.7 V, so VOUT into a light load settles
lower than before (1.48 V against a mean near 1.59 V into 300 kohm at tt). The idle current
at 1.2 V rose from 0.585 to 0.651 uA at tt. A larger tail also lifted the OTA's drive into
the 100 kohm gate load, and the settled VOUT at +5 dBm fell from 1.873 to 1.817 V at ss_cold.

Removing the detector also took its 20/4 um sink off nb, which lowers that node's
capacitance by roughly 0.7 pF. ibias_pg is the same copy of the core as before, and at a
steady VOUT it is unchanged (50.8 nA at 1.2 V at tt in the sweeps).

On the pgood bench's 10 us ramp at ss_cold (scratch deck), ibias_pg now reaches 25 nA at
22.3 us (VOUT 0.875 V) against 31.7 us before, and holds the same 36.4 nA once settled.
The nominal rising trip stays at 0.958 V and the hysteresis at 93.0 mV.

With the smoother clamp current the -3 dBm step at ff_hot settles in about 1.1 us, so the
clamp bench now records 1.4 us after that step.

## Power-good before vref is valid and in a brown-out

vref is only valid above VOUT 0.5 V. With vref at 0 V below that (pgood_no_ref, 4 ms ramp),
the comparator reads "above" as soon as the bias runs, and PGOOD followed VOUT up to
0.496 V at tt and 0.500 V at ff_hot. ss_cold passed at 0.012 V only because its bias starts
near VOUT 0.6 V. We added a VOUT detector that needs no reference: a standard-vt pfet with
its gate on vss against half the bias current. Its output (ready) opens the pull-down of
pgood_b and lets a long lvt pfet hold pgood_b at VOUT, so PGOOD stays low until VOUT
passes about 0.62 V at ff_hot, 0.72 V at tt and 0.78 V at ss_cold. The row now reads
0.002 V at tt, 0.006 V at ss_cold and 0.0003 V at ff_hot. The detector's devices are large,
and 30 mismatch samples a corner moved the figure by under 1 mV, so the row runs without
samples.

A fall from 1.2 to 0.4 V in 1 us (pgood_brownout, 100 ohm source) left PGOOD at 0.67 V at
tt and 0.70 V at ss_cold after VOUT had passed 0.6 V. The 100 nA tail took about 250 ns
after the falling trip to pull first 0.4 V below VOUT. By then VOUT was near 0.6 V, the
minimum standard-vt pull-down had almost no gate drive, and PGOOD sat above VOUT because
the standard-vt pull-up stops conducting back into VOUT below its own threshold. The VOUT
edge also coupled pgood_b 0.16 V below vss at ss_cold. The tail is now four units (200 nA),
the second stage has short gates on first, and the output pull-down is an lvt device of
4 um. With a 2 um pull-down, one of 30 mismatch samples at ss_cold still reached 0.080 V,
so this row runs with mismatch. With 4 um the worst of 90 samples is 0.015 V (tt).

A first version with xsecond_p and xhold_p both lvt at l = 0.5 um, against a 1:1 copy of
the bias current in the stack, moved the rising trip at ff_hot from 0.952 to 0.974 V, and
two of 30 samples never tripped (pgood). At 70 C an lvt pfet of that length leaks about
20 nA with no gate drive, and together they out-sourced the 60 nA stack. xhold_p is now
0.42/4 um and the stack copy is 3:1.

The pgood cell now draws 0.22 uA at VOUT 1.2 V (about 0.1 uA before), and the idle bench
reads 0.709 uA at tt.

In the brown-out bench, 50 ns steps left PGOOD ringing by up to 0.17 V after the fall at
ff_hot, so the steps are 10 ns. In one mismatch draw at tt the operating point overflowed
inside the clamp's poly gate resistor, so that bench starts from zero with uic.

The sign-off configuration first ran the pg_brownout and clamp_mismatch samples at tt alone,
because a row with samples runs at typical unless it names its corners. With the corners
named, sample 21 of 30 at ss_cold left PGOOD at 0.246 V as VOUT passed 0.596 V in the 1 us
fall (pgood_brownout, schematic). The comparator flipped about 330 ns after VOUT crossed the
falling trip, and until then PGOOD stayed near 0.77 V, above the falling VOUT. The old bias
start-up gave the same figure (0.245 V), so it was not caused by the start-up change. In
reruns of that sample a 2 um second-stage pfet gave 0.096 V, an 8 um output pull-down made
it worse (0.509 V, more gate on pgood_b), and tail units of 6 um instead of 4 um (300 nA)
gave 2.3 uV. The tail is now 300 nA. The 30 samples give at most 2.5 mV at ss_cold and
11 mV at ff_hot, pg_rise at ss_cold moved from 0.9760 to 0.9757 V (3 sigma), and idle_current
at tt rose from 0.823 to 0.949 uA (signoff sim runs).

The 10 ns steps are kept. On sample 1 at tt the figure was 0.013 V at 10 ns, 0.009 V at
25 ns, 0.099 V at 50 ns and 0.25 uV at 5 ns, so what the row reads at 10 ns is solver
ringing of a few millivolts on an output that is in fact at vss.

## Trim bank drivers, trim range and rectifier input power

### Pump capacitor bottom plates

The pump capacitors had their top plates on rf, so each bottom plate (about 12 fF, 2% of
0.6 pF) loaded its pump node and divided the pump swing. They are now turned over and the
48 fF of bottom plate sits on rf, where the match absorbs it. In a scratch sweep of the
rectifier alone at ss_cold (ideal sine, 100 kohm and 1 uA beside it) the input power for
VOUT 1.0 V moved only from 77.8 to 77.7 uW, and the input capacitance rose by 7 fF.

### Half-on trim switches

With each switch gated straight from its strap, harvest at ss_cold settled at 0.61 to
0.64 V at codes 4 to 7, with S11 near -14 dB and about a third of the port power in the
bank. A switch with its gate at VOUT is half on near 0.6 V, a resistor close to its unit's
reactance, and that state holds itself: lower VOUT, more loss, lower VOUT. A first
re-centred bank (units of 23, 46 and 92 fF, still gated from the straps) showed the same
state at the best code: scratch copies of the harvest deck at ss_cold, code 2, settled at
0.936 V from a 1.0 V start and at 0.653 V from 0.3 V, with 27 uW in the bank.

Each switch now has its own driver (trim_drive), powered from its strap. It keeps the gate
at vss until the strap passes a threshold and then drives the gate to the strap. The
threshold comes from a 5 V nfet in subthreshold against a stack of long lvt pfets, so it
follows the process roughly as the switch does. With the first threshold device (l 8), on
a slow ramp of the strap (scratch, 0.3 to 1.3 V in 20 us, 30 fF of gate load) the gate rose
at 0.75 V at tt, between 0.72 and 0.80 V at ss_cold and at 0.70 V at ff_hot. Each driver whose strap is high draws 69 nA at
tt, 45 nA at ss_cold and 75 nA at ff_hot with the strap at 1.2 V.

A driver whose strap is at vss has no supply, and its output devices leave the gate
floating against the RF that the off switch's drain couples onto it. A diode-connected lvt
nfet from the gate to the strap holds it near vss then, and carries no current while the
strap is high.

Below the threshold every switch is off, so a cold start begins at the bank's lowest
capacitance. That state has to reach the threshold by itself, which it does while the best
code is no more than about three steps up: code 0 settles at 0.81 V at ss_cold (harvest).
This is also why the driver has no hysteresis. A variant whose extra pull-up was switched
off once the gate was high held the switch on down to about 0.65 V at tt, but at ss_cold
it powered up on at 0.3 V, and at a detuned code it would cycle between the on state and
the all-off state instead of settling. The turn-on on a ramp lags its DC value, and against
the DC value the all-off state fell short (see the slow cold start below).

| Code at ss_cold | 0 | 1 | 2 | 3 | 4 |
|---|---|---|---|---|---|
| VOUT from 1.0 V (V) | 0.831 | 0.931 | 0.972 | 0.927 | 0.830 |
| VOUT from 0.3 V (V) | | | 0.985 | 0.942 | 0.574 |

The table comes from scratch copies of the harvest deck (4 us, the bank with drivers and
the 20/0.15 um diodes, schematic). The best code was 2 there. Codes 2 and 3 agree within
15 mV between the two starts. Code 4, two steps above the best, does not: from 1.0 V the
drivers turn the switches off at about 0.8 V and VOUT stays in the all-off state, and from
0.3 V the switches turn on at the threshold, VOUT falls again and the drivers, slow to turn
off at 0 C, hold the gates half on at 0.57 V. With the 16/0.35 um diodes the best code at
ss_cold is 3 and code 4 (best + 1) settles at 0.912 V from 1.0 V (harvest).

### Long pfets in the drivers

The first clamp run with the drivers reported 2.50 V of drain to source on a pull-up pfet of
the code-4 driver at tt (empty store, +5 dBm). The stack nodes between the 0.42/20 um lvt
pfets swung down to -1.8 V as the strap rose. Nothing in the circuit can pull a node that
sits between two pfets in the strap's well below vss, and a scratch deck with one such
pair, its source and well ramped from 0 to 1.8 V in 0.5 us, showed the same swing to
-5.3 V. The swing was -0.2 V at l 8 and none at l 6 and below, so it comes from the model at
long lengths. Each l 20 pfet of the drivers is now four of l 5 in series (trim_pull). The
DC levels of the driver were unchanged by this (gate at vss up to a strap of 0.75 V and at
the strap from 0.80 V at tt, with the threshold device of l 8 used then), and the stack nodes stay between vss and the strap.

The same scratch ramps show that the driver lags a fast strap. Its sense node is charged
through the long pull-up, so on a ramp of 0.05 V/us the gate follows the strap from 0.45 to
0.64 V before the sense node catches up and turns it off until 0.74 V. A cold start from
the antenna fills the store far more slowly. The start-up bench of that time stepped VOUT
every 1.2 us and assumed that this was long enough for the driver to settle, which it was
not (see the slow cold start below).

The bias core's start-up pull-up had the same ten-high stack of l 20 pfets, and a scratch
deck of the bias alone with VOUT ramped to 1.8 V in 0.5 us swung its nodes to -5.5 V. It is
now ten segments of four l 5 pfets (bias_pull). A DC sweep of the bias alone from VOUT 0.3
to 1.9 V gives the same pgood and clamp currents as before, and the ramp leaves every stack
node between vss and VOUT.

### Slow cold start under the drivers' turn-on

The first drivers had a threshold device of l 8, which turned them on at 0.78 V at tt,
0.82 V at ss_cold and 0.71 V at ff_hot (DC sweep of one driver into the largest switch).
Below that every switch is off, and the all-off bank has to carry VOUT past the turn-on by
itself. Scratch runs with VOUT forced at one level from its own operating point showed that
it could not at tt: +0.54 uA beyond the load at 0.740 V and -0.23 uA at 0.775 V, so a slow
cold start at tt stalled near 0.765 V and PGOOD never rose. At ss_cold the balance was at
0.816 V against a turn-on of 0.822 V, and at ss_cold_low_rc the all-off state was already
0.66 uA short at 0.78 V. The start-up bench missed all of this, because it raised VOUT by
50 mV every 1.2 us in one run, faster than the drivers' sense node can follow, so the
switches were still on at levels where their DC state is off.

The threshold device is now l 3, for a DC turn-on of 0.69 V at tt, 0.72 V at ss_cold and
0.60 V at ff_hot. Forced-level runs of the whole IP at -10 dBm (scratch, schematic, 2 us
from the operating point):

| Corner | Threshold | Code | VOUT (V) | Switches | Beyond 100 kohm (uA) |
|---|---|---|---|---|---|
| ss_cold_low_rc | l 8 | 4 | 0.700 | all off | +1.04 |
| ss_cold_low_rc | l 8 | 4 | 0.740 | all off | +0.20 |
| ss_cold_low_rc | l 3 | 4 | 0.735 | on | +2.50 |
| ss_cold | l 3 | 2 | 0.735 | on | +2.82 |
| ss_cold | l 3 | 4 | 0.735 | on | +0.59 |
| tt | l 3 | 4 | 0.700 | on | +4.07 |
| ff_hot | l 3 | 6 | 0.615 | on | +5.53 |
| ss_cold | l 2.5 | 4 | 0.700 | on | -0.23 |

The all-off state at ss_cold_low_rc balances near 0.75 V, so it carries VOUT about 25 mV past
the new turn-on there. A shorter device (l 2.5, turn-on 0.69 V at ss_cold) lets the switches
close at a gate voltage where they are still lossy, and code 4, two codes above the code
that ss_cold trims to, then stalls at 0.70 V. Mismatch of the threshold device was not run.

The start-up bench now runs each level as a run of its own from its operating point,
0.8 us long, with the current averaged over the last 0.2 us (183 RF periods), and steps by
25 mV from 0.65 to 0.85 V. In the 2 us scratch runs the averages over 0.6 to 0.8 us and over
1.8 to 2.0 us agree within 0.07 uA, the all-off state at ss_cold_low_rc being the slowest.

### Bias start on a fast rise

With the new turn-on, the start-up bench at ss_cold_low_rc gave low_start 25.26 mV, with
VOUT settling higher from 0.3 V (1.007 V) than from 1.0 V (0.982 V). A copy of the deck
with more nodes saved showed the bias core still at 1 to 6 nA 6 us after VOUT had passed
1.0 V. The IP drew less, so VOUT was higher, and PGOOD stayed low at VOUT 1.007 V. The
start-up device fed pb into nb, so it had only x minus nb of gate drive, about 0.2 V at ss,
0 C, and a wider one hardly helped. In a scratch deck of the bias alone, with VOUT from 0.3
to 1.0 V in 1 us, the core reached 20 nA after 8.5 us at ss_cold and 7.1 us at tt, and
after 6.6 us at ss_cold_low_rc with the device at 2/0.5 um. Fed from pb to vss instead, it
reaches 20 nA within 1.3 us at tt, ss_cold, ff_hot and ss_cold_low_rc, the running currents
are unchanged, and on a 1 ms ramp from 0 to 1.95 V the core reaches 20 nA at VOUT 0.32 to
0.59 V. low_start at ss_cold_low_rc then read 0.29 mV and at ss_cold 0.07 mV (startup). With
the later 300 nA power-good tail it reads 5.65 mV and 1.85 mV.

### Trim range

| Corner | Best code | VOUT (V) | S11 (dB) |
|---|---|---|---|
| tt | 4 | 1.080 | -19.0 |
| ss_cold | 3 | 0.9997 | -21.9 |
| ff_hot | 6 | 1.135 | -17.9 |

The bank's own MIM moves with the capacitor corner (about +14% at ss_cold and -14% at
ff_hot), so the best code spreads wider than the capacitance the match asks for. With the
old 12 fF step the best codes were 2, 4 and 7. The step is now about 15 fF at tt (17 fF at
ss_cold, 12 fF at ff_hot), inside the S11 window of about 21 to 26 fF, and there is no
fixed part. A wider step would centre the codes further but puts the all-off state of a
cold start further below the tune at ss_cold.

The table comes from harvest runs at each corner (schematic). ss_cold has three codes to
spare below its best and ff_hot one above, and the capacitance that extraction adds on rf
moves every best code down, towards the middle. The extraction did the opposite, because
it put less capacitance on rf than estimated, and the bank now has one fixed unit (drawn
rectifier and trim bank, below).

### Sensitivity at ss_cold

Input power for VOUT 1.0 V from scratch sweeps of the rectifier alone at ss_cold (ideal
sine, 100 kohm and 1 uA beside it), with the pump capacitors turned over unless noted:

| Rectifier | Input power (uW) | Input capacitance (fF) |
|---|---|---|
| 20/0.15 um diodes, bottom plates on the pump nodes | 77.8 | 230 |
| 20/0.15 um | 77.7 | 237 |
| xd3, xd5 and xd7 in wells of their own | 104.1 | 359 |
| xd4 in a well of its own | 80.8 | 259 |
| 40/0.15 um | 75.0 | 327 |
| xd5 and xd7 at 40 um | 77.0 | 255 |
| pump capacitors 1 pF | 77.8 | 274 |
| hold capacitors 2 pF | 77.7 | 238 |
| 20/0.25 um | 75.2 | 246 |
| 20/0.35 um | 73.8 | 256 |
| 18/0.35 um | 74.4 | 243 |
| 16/0.35 um (chosen) | 75.0 | 229 |
| 14/0.35 um | 75.8 | 216 |
| 10/0.5 um | 79.4 | 197 |
| xd6 and xd8 wells without their npn (not buildable) | 67.4 | 195 |

The last row shows that the wells of xd6 and xd8, which device stress needs, cost about
10 uW. The other changes move the input power by a few percent at most, and those that
save power add capacitance on rf, which moves every best code down. 16/0.35 um saves 2.7 uW
and takes 8 fF off rf.

| Attempt | What changed | VOUT ss_cold (V) | VOUT tt (V) | S11 ss_cold (dB) | Port power ss_cold (uW) |
|---|---|---|---|---|---|
| before | | 0.953 | 1.065 | -21.8 | 99.3 |
| 1 | pump capacitors turned over, L1 77.77 nH, units of 23, 46 and 92 fF gated from the straps | 0.936 | 1.066 | -22.0 | 99.5 |
| 2 | drivers on the switches, units of 19, 38 and 76 fF | 0.972 | not run | -19.5 | 99.0 |
| 3 | diodes 16/0.35 um, L1 77.62 nH | 0.9997 | 1.080 | -21.9 | not printed |
| 4 | drawn and extracted cells, every diode with a hold-node cathode an lvt pfet, one fixed bank unit | 1.196 (code 3) | 1.294 (code 4) | -18.7 | not printed |

Attempts 1 and 2 are scratch copies of the harvest deck at the best code, attempts 3 and 4
are the harvest bench, attempt 4 on the extracted rectifier and bank (single runs at each
corner with `signoff sim`; ff_hot gives 1.271 V at code 6). In attempt 2 the bank took 3.5 uW at ss_cold against 4.4 uW before, because
the units that are on at the best code are smaller and their gates are fully driven.

### Where the sensitivity row stands

At ss_cold the best code gives 0.9997 V at -10 dBm (harvest), so vout_m10dbm misses by
0.3 mV and the 0.3 dB asked for extraction is not there. In scratch copies of the harvest
deck at that code the port takes about 99 uW, the bank 4.5 uW and the rectifier 74.5 uW, so
the inductor takes about 20 uW, as expected for a match of Q near 10 against 50. At
-10.3 dBm the rectifier would get about 70 uW, while it needs about 75 uW for 1.0 V with
the IP's draw beside the 100 kohm load, about 7% more than it gets. The sweeps above move
the rectifier's input power by a few percent at most, and the changes that save power add
capacitance on rf, which the trim range can't absorb at every corner. The wells of xd6 and
xd8 cost about 10 uW, and device stress at +5 dBm needs them. After the three attempts we
consider the row out of reach at ss_cold for a Dickson of diode-connected devices on the
schematic, with 0.9997 V as the best figure. A lower drop per stage would need the diodes'
gates biased from the chain, which this rectifier does not allow.

The later repairs add to the IP's draw at 1.0 V. The bias now starts at once after a fast
rise instead of creeping up over several microseconds, and the power-good tail is 300 nA.
With them the harvest bench reads 0.986 V at ss_cold at code 3 (0.986 V at code 2 as well),
1.071 V at tt and 1.126 V at ff_hot (clean-clone sign-off run).

The row is met on the drawn cells (attempt 4). The "out of reach" conclusion above held for
diode-connected nfets with their bodies on vss and two of them in isolated p-wells, and the
pfet diodes change that premise: they have no body effect, and their wells cost nothing
where they sit. VOUT at ss_cold now has about 0.2 V in hand on the extracted cells.

### Run times

The drivers' long devices at nanoampere currents slow the transient. On one thread a
harvest run took 7.9 min at ss_cold and 7.1 min at tt (about 4.5 min before), and a
startup run 11.9 min at ss_cold.

With the sample rows at every corner the sign-off run came to about 268 CPU minutes, over
what 8 cores finish in 30 minutes. A first round of cuts brought it to 240 CPU minutes and
30 min 45 s of wall time on a clean clone, still over, so a second round followed. Each cut
rests on the records of an earlier clean-clone run or on scratch runs:

| Run | Before | Now | Evidence |
|---|---|---|---|
| trim search | every code, 0.8 us, mean of the last 0.25 us | a climb from code 4, 0.6 us, mean of the last 0.2 us (183 RF periods) | the same code at every corner in both benches, currents within 0.1 uA |
| start-up levels | 15 levels of 1.0 us | 14 levels of 0.8 us (0.3 V dropped) | scratch level runs agree within 0.07 uA with 2 us |
| start-up from 1.0 V | 4 us | 2.5 us | VOUT within 0.2 mV of its 4 us value from 1.5 us on |
| clamp_mismatch | 0.8 us | 0.5 us | nominal runs at tt, ss_cold and ff_hot settle within 0.3 mV by 0.35 us |
| pgood_brownout | 140 us, 0.4 V held 30 us | 104 us, 0.4 V held 12 us | PGOOD's highest level after a fall comes within the first microsecond |
| harvest | 2.5 us a code | 2.0 us | at 2.0 us every code moves by at most 1.34 mV in 0.1 us and lies within 4.4 mV of its 2.5 us level, the best codes within 0.4 mV |
| clamp, +5 dBm from empty | step at 4.4 us, end 6.0 us | step at 3.4 us, end 5.0 us | the settling check reads at most 0.16 mV at 3.25 us (ss_cold) against its 0.5 mV bar |
| clamp, -3 dBm | step at 3.0 us, end 5.0 us | step at 2.5 us, end 4.5 us | at most 0.09 mV at 2.25 us (ff_hot) |
| ripple window | 1 us | 0.6 us | two periods of the 0.28 us saw-tooth that the row was made for |
| trim search, with the model benches | 0.6 us a code | 0.45 us, mean of the last 0.2 us | from the same records at tt and ss_cold, every code within 0.03 uA of its 0.6 us mean, and the same code chosen |
| clamp_mismatch, with the model benches | 0.5 us, settled when two 0.1 us means differ by under 2 mV | 0.4 us, two 0.05 us means under 1 mV (the same 20 mV/us) | four samples of a clean-clone run (tt, ss_cold twice, ff_hot) rerun with their waveforms: the peak over 0.4 us is within 0.1 mV of the peak over 0.5 us, and the two new means differ by at most 0.1 mV |
| start-up levels, with the model benches | 0.8 us | 0.6 us | from the same records at tt and ss_cold, every level within 0.018 uA of its 0.8 us figure, the worst level (0.725 V at ss_cold) within 0.003 uA |

The climb measures code 4 and both neighbours, then steps towards more current while the
next code gives more, or as much when stepping down, since the lower code wins a tie. On the
recorded currents it runs 3 codes at tt and 5 at ss_cold and ff_hot.

The clamp_mismatch deck first started from .ic v(vout)=1.7. With the pgood tail at 300 nA
and the new bias start-up, sample 4 at ss_cold ran away to 20 V within 4 ns of the start
with gear integration and stopped on a timestep too small with the trapezoidal rule. No
current in the circuit can charge 100 pF at that rate, so it is a path of the solver. With
either change alone the sample gave 1.793 V. The deck now holds the store at 1.7 V through a
switch until 0.05 us, as the harvest and start-up benches do, and that sample gives 1.793 V.

## Drawn rectifier and trim bank

The two RF cells are drawn by layout/rectifier.py and layout/trim_bank.py and judged on
Magic's capacitance-only extraction from here on. The schematics lost their estimated wire
loads, which now come from the extraction.

### What extraction changed

The rectifier's rf net has 23.7 fF to vss as extracted, against the 56 fF estimated before
(48 fF of pump bottom plates and 8 fF of wiring), because the pump capacitors sit on one
met3 plate that is the whole of rf. The bank's rf net picks up about 18 fF at code 0 at tt
against the bare schematic, mostly from the top-plate nodes to vss. Magic also counts the
met4 over met3 overlap inside every MIM (84 aF/um2), although the top plate shields it, so
each MIM reads about 4% large. Removing it moves VOUT at ss_cold by about 1 mV (review W7).

The first harvest runs on both extracted cells (single `signoff sim` runs of the harvest
bench) found the best codes at 5 (tt) and 7 (ff_hot), with the rectifier's 32 fF less on
rf. One fixed unit, the same 19 fF MIM as the switched units with its top plate on vss,
brought them back to 4, 2 and 6 in the same kind of runs, and it sets the fixed part. It was
kept after the pfet change below, and the clean-clone run gives best codes of 4, 3 and 6 at
tt, ss_cold and ff_hot (harvest) and 3, 2 and 5 (trim search at 27 C).

### Wells that Magic does not extract

As first drawn, xd6 and xd8 were nfets in isolated p-wells over deep n-well on their own
cathodes. Magic extracts no device for the p-well to deep n-well junction and gave only
8.7 fF across each diode, while the kit's junction model at the drawn 43 um2 and 28.6 um
gives about 27 fF at zero bias. In a scratch copy of the harvest run at ss_cold, code 2,
18 fF more across each of the two diodes took VOUT from 1.118 V to 0.986 V. The kit's
junction diodes themselves stopped the transient on a timestep too small. The extracted
netlist therefore overstated VOUT by about 130 mV at ss_cold (review W3).

The fix turns the diodes whose cathode is a hold node into lvt pfets, each in its own
n-well with gate, drain and body on that hold node. The n-well junction then lies from a
hold node to vss, where it costs nothing, and no oxide sees more than the stage's reverse
voltage. In scratch copies at ss_cold, code 3, on the extracted netlist:

| Diodes as pfets (w 32, 4 fingers) | VOUT (V) | Largest device voltage at +5 dBm, empty store (V) |
|---|---|---|
| xd6, xd8 | 1.113 | 1.956 (gate of xd4 to vss) |
| xd4, xd6, xd8 | 1.171 | 1.842 |
| xd2, xd4, xd6, xd8 (chosen) | 1.208 | 1.843 |

With xd6 and xd8 alone, the stronger top stages lifted pump2 so far that the gate of the
nfet xd4 reached 1.956 V above vss, over the 1.95 V of device_stress. With every even diode
a pfet, each nfet's gate sits on vss or a hold node. The pfets' bodies sit on the cathode,
so while a pfet conducts its source junction is forward-biased by the diode's drop (up to
0.53 V at ss_cold), which lowers its threshold, and that is why VOUT rises. It is also
beyond the kit's validated range of the body-source voltage, which stops at -0.1 V. With the
body voltage held at that edge in a review run, the start-up margin at ss_cold is +1.10 uA
at 1.0 V instead of +2.91 uA, so the design still starts there but rests partly on the
model outside its range (review Y1). At ss_cold, code 2, w 16 gave 1.045 V and w 48 1.143 V with only
xd6 and xd8 changed, so w 32 was kept.

### Bank bench's rf level

The bank's block bench first held rf at 0 V through 100 Mohm and drove it through 1 ohm.
The drivers' and switches' leakage then lifted rf off 0 V at tt and ff_hot, where leakage
is highest, and trim_step read 12.43 fF at tt and 9.00 fF at ff_hot. In use rf sits at 0 V
through the inductor and the feed. The bench now drives rf through the 50 ohm feed, the
inductor and the pad and reads the bank's admittance through a 0 V sense source at its pin,
and trim_step reads 12.76, 15.17 and 10.04 fF at tt, ss_cold and ff_hot (`signoff run
signoff/trim_bank.toml`). ss_cold, where leakage is least, did not move.

### A code far from the tune

With the fixed unit in place, code 5 at ss_cold left VOUT cycling between about 0.69 and
0.88 V. The detuned bank pulls VOUT below the drivers' turn-on, the units switch off, the
bank comes near the tune, VOUT rises, and the units switch on again. The harvest bench
stopped on it. A code that does not settle is now reported and left out of the best-code
choice only while no late window of it reaches the chosen code's S11 and its VOUT stays
below the chosen code's; otherwise the bench fails. A part strapped two or more codes above
its tune at 0 C has this behaviour, which signoff/pending lists (review W5).

### Harvest start with the pfet rectifier

With the pfet rectifier, VOUT at tt settles near 1.29 V. From a start at 1.0 V codes 3 and
4 overshot to 1.305 V by 1.6 us and were still falling by 4.5 mV a 0.2 us at 2 us, as the
slow nodes set up at the 1.0 V operating point caught up. Started at 1.25 V, code 3
settles at 1.2908 V within 1.0 us, so the bench now starts there.

## Front-end model

The model (model/frontend.va, with the same equations in sacharvest/frontend.py for the fit)
is an envelope model: no 915 MHz carrier, only the available power in dBm on the pav pin and
the current that the front end pushes into VOUT. It solves the L-network for the rf peak
V<sub>p</sub> on every call. The series arm is the 50 ohm source, L1 and its loss at Q 50,
the shunt is the pad, the bank and the rectifier, and V<sub>p</sub> is the part of the EMF
that the divider of the two leaves on rf. Each diode of the ladder sees the pump swing
alpha*V<sub>p</sub> less its eighth of VOUT, and the current follows the interpolation law
I = I<sub>spec</sub> ln(1 + exp((u - V<sub>on</sub>)/2nV<sub>T</sub>))<sup>m</sup>, which
is exponential at low drive and a power of the overdrive at high drive. The rectifier's
input conductance and capacitance are each a constant, a term in VOUT and a term in
I/V<sub>p</sub>. The bank is a fixed capacitance and the strapped units behind switches
that snap on at one VOUT and then strengthen with their overdrive.

The model bench fits all of this at the corner from 16 runs of the extracted bank and
rectifier (package, bank and rectifier only, VOUT forced, -13, -11, -7 and +5 dBm at 0.3,
0.8, 1.2 and 1.7 V) and a small-signal sweep of the bank against VOUT in 5 mV steps, and
then compares the compiled model with a longer transistor run at 1.0 V and -10 dBm, which
is not in the grid. In the clean-clone run of the README's results they agreed within 1.06%
at tt, 1.02% at ss_cold and 0.87% at ff_hot, and the model left 5.40, 3.84 and 6.48 uA beyond
the load and the IP's draw there.

### What did not work

The first law was the textbook exponential diode (the Bessel form of a rectifier with
identical diodes). At the measured rf peak it missed the current by 25 to 45% between -10
and 0 dBm, because the lvt diodes carry tens of microamperes in moderate inversion. The
interpolation law above fits the same runs within 5% from -16 to +5 dBm.

Fitting the law and the admittance each on its own left the whole model 10.8% high at the
check point, although each part was within 2% of the runs. The network turns a few
femtofarads of error in the shunt capacitance into about 2% of rf peak, and the current
follows the peak about ninefold. The fit now refits all the rectifier's parameters and the
switch law together on what the whole model predicts from the available power (current,
peak, R and C of every run).

The runs first used the gear integration of the other RF benches, at a 50 ps step. Their
rf peak then disagreed with what the network equation gives for their own measured
admittance by -4 to +7%. At a 10 ps step the disagreement was within 0.1%, and the current
at 1.0 V and -10 dBm rose from 15.15 to 15.82 uA at tt. Gear damps the high-Q network at
22 steps a period. The trapezoidal rule at 50 ps came within 1% of the 10 ps figures at -10
and +5 dBm, at the same CPU time, so the model's runs use it. The other RF benches still
use gear at 50 ps, so their currents are about 4% low, which errs on the safe side for
every row. Their whole-IP trim search picks one code below the front-end search of the
model benches at every corner (3, 2 and 5 against 4, 3 and 6), and the harvest bench's best
S11 codes (4, 3 and 6) agree with the latter. Moving the long RF benches to the trapezoidal
rule is listed in signoff/pending.

The bank's small-signal sweep puts the switches' snap exactly (0.685 V at tt, 0.723 V at
ss_cold, 0.603 V at ff_hot), but right after the snap the branch loses more under a 0.7 V
rf swing than the sweep shows. With the switch law taken from the sweep alone the model was
11% high at VOUT 0.7 V. The switch law is now part of the joint fit and the sweep gives only
the snap and the two capacitances. Within about 10 mV of the snap the model's switch is half
on while the transistors' is still off, and the model's current there can be 20% low.

The bank sweep first drove rf from a source placed on it directly. It now feeds rf through
the 50 ohm source, L1 and the pad like every other run, and takes the bank's admittance as the
sensed current over the voltage on rf. At ss_cold the fitted bank moved by under 0.3% and
model_iout_error from 1.011% to 1.017%.

The compiled model first disagreed with its own equations by 0.9%. ngspice settles the rf
peak node to its default 0.1% relative tolerance, which is 0.9% of current. The bench's
model deck runs at a relative tolerance of 1e-7 and fails if the two differ by more than
0.5%.

### Fit grid

The grid was chosen on dense runs (10 powers from -20 to +5 dBm at 15 levels from 0 to
1.95 V at each corner, run once outside CI). With the fit on the chosen 16 runs, the model
was within 1% of the transistors at 1.0 V and -10 dBm at every corner, and within 4% along
the -10 dBm line from 0 to 1.2 V except within 10 mV of the snap. Grids that reached down to
-16 dBm fitted the weak end better and missed the check point by 3 to 6%. Below -13 dBm the
model extrapolates, and at -20 dBm, where the transistors deliver under 0.2 uA, it is not
to be trusted.

### Planted rectifier fault

The fault must move the model's current at 1.0 V and -10 dBm below the 100 kohm load and the
IP's draw, and the layout must be changed with the schematic, because the benches simulate
the extracted rectifier and a schematic that no longer matches the layout changes nothing
there. Three slips were tried first in both views, each clean in DRC and LVS:

| Slip | Transistor current at 1.0 V, -10 dBm, tt | Outcome |
|---|---|---|
| second pump capacitor on pump3 | 17.0 uA (trim moved to code 7) | not caught |
| xd3 turned round | 18.6 uA | not caught |
| output taken from the second stage | 20.4 uA | not caught |
| pump capacitors on the hold nodes | -0.38 uA | caught, margin -11.1 uA |

The rectifier has about half its current in hand at 1.0 V, so losing a stage only raises
the rf peak. A turned-round nfet diode is bypassed by its own source junction to the
substrate, which conducts once the pump node swings below vss. The planted fault is the
last one (tests/faults/rectifier_pump_on_hold.patch). With it, the model agrees with the
broken rectifier within 0.1%, so model_iout_error stays met and only model_margin fails,
as expected of a model refitted from whatever is built.

## Crossings of process, temperature and passives

The specification's ranges allow the slow process at 0 C with resistors and capacitors at
their low ends, and the fast process at 70 C with them at their high ends. benches/crossings.toml
defines these two corners, and `make -j8 crossings` runs each block's shortest benches at
both, one ngspice thread a run, with the rectifier and trim bank extracted from their
layouts and the other blocks from their schematics. The table is from that run, made once
after the last change to the circuit, with clamp_mismatch at ss_cold_low_rc run again
after its deck was changed (below). Each bench runs at the VOUT its block must work at:
the power-good benches from VOUT 0, the idle bench at 1.2 V, the start-up bench from 0.1 V
up, the harvest bench from 1.25 V and the clamp_mismatch bench onto a core at 1.7 V.
Mismatch rows take 30 fixed-seed samples.

| Bench | Row | Limit | ss_cold_low_rc | ff_hot_high_rc | Status |
|---|---|---|---|---|---|
| idle | idle_current | at most 2 uA | 0.943 | 1.682 | met |
| pgood | pg_rise, mean -/+ 3 sigma | 0.91 to 0.99 V | 0.942 to 0.974 | 0.943 to 0.975 | met |
| pgood | pg_hysteresis | 40 to 120 mV | 88.0 | 83.8 | met |
| pgood | pg_low_at_start | at most 0.2 V | 0.015 | 0.005 | met |
| pgood_slow | pg_slow_low | at most 0.2 V | 0.005 | 0.0001 | met |
| pgood_slow | pg_slow_rise | 0.91 to 0.99 V | 0.956 | 0.957 | met |
| pgood_no_ref | pg_low_no_ref | at most 0.2 V | 0.006 | 0.0003 | met |
| pgood_brownout | pg_brownout, worst of 30 | at most 0.2 V | 0.002 | 0.012 | met |
| clamp_mismatch | clamp_mismatch, mean + 3 sigma | at most 1.95 V | 1.885 | 1.777 | met |
| startup | trim_code | | 4 | 2 | |
| startup | cold_start_margin | at least 0 uA | 2.53 (at 1.0 V) | 5.84 | met |
| startup | low_start | at most 25 mV | 0.03 | 0.05 | met |
| harvest | vout_m10dbm at the best S11 | at least 1.0 V | 1.189 (code 5) | 1.271 (code 3) | met |
| harvest | s11_m10dbm | at most -10 dB | -20.1 | -11.9 | met |

With the capacitors low, the best match at ss_cold_low_rc moves up to code 5, and with them
high at ff_hot_high_rc down to code 3. The match at ff_hot_high_rc is the poorest of all
(-11.9 dB), as at ff_hot (-12.4 dB), because L1 was solved for the first rectifier and has
not been solved again for the pfet one.

In the first run of this table on the drawn cells, sample 4 of clamp_mismatch at
ss_cold_low_rc stopped with an ngspice error in the operating point. The first plain Newton
step took the voltage coefficient of the clamp's gate load (res_xhigh_po) out of range, and
ngspice reported it before gmin stepping found the operating point, which voids the run. A
run of the row at ss_cold found the same in sample 12. The deck now goes straight to gmin
stepping (`.option noopiter`), and all 30 samples at ss_cold give the same peaks as before
to the last digit printed.

The crossing runs before the layout, on the schematic with its estimated wire loads, found
VOUT at -10 dBm below 1.0 V and the start-up margin short at 1.0 V at ss_cold_low_rc, and
low_start at 24.59 mV and then 25.26 mV there before the bias and driver repairs (the slow
bias start in the notes above). The clamp, ripple and whole benches were not run at the
crossings, because clamp_mismatch is the clamp's shortest bench and the whole and ripple
benches are not any block's shortest.
