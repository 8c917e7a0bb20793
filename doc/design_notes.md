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

### hvi beside the drivers' substrate tap

Each trim driver's hvi, drawn over its 5 V threshold device, came within 0.105 um of the
substrate tap below it, where the kit's rule diff/tap.23 asks 0.18 um from hvi to any diff or
tap outside it. The sign-off DRC did not report it. The hvi now ends 0.18 um above the tap
and still covers the device's gate poly and contact, and layout/hvi_clearance.py checks the
rule on both drawn cells in pytest.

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

## Accurate RF benches within two cores

The RF benches integrated with gear at 50 ps, which lost 8% of the delivered current at
-10 dBm, and the last clean-clone CI before this work took about 225 CPU minutes by its run
folders' spans. This section records how every RF figure was made accurate and what was cut to
bring the main configuration towards two cores: the integration step of each form of run, settled
readings that a short run cannot pass, the harvest and efficiency levels solved from held
runs, the clamp bench at every strap code, and the power-good and mismatch decks cut to
the circuits that carry their rows. Its last parts compare every row before and after, at
every corner, and give the run times.

### Integration of the RF benches

Every RF run integrates with the trapezoidal rule, at the largest step of each form that
agrees with a 5 ps trapezoidal reference within 1% in delivered current and 2 mV in VOUT at
-10 and +5 dBm, at tt and ss_cold (benches/rfbench.py). The benches used gear at 50 ps
until now, which damps the L-network's resonance and lost 8% of the current.

| Form | Benches | Step | Why not the next larger |
|---|---|---|---|
| whole IP, VOUT free on the hold capacitance and read as a level | harvest (held runs that solve the level), efficiency, ripple, low start | 20 ps | at 30 ps VOUT read 2.93 mV high (tt, -10 dBm) |
| whole IP, VOUT held through 100 ohm, current read | trim search, start-up levels | 30 ps | at 40 ps the current read 1.09% low (tt) and 1.08% low (ss_cold) at +5 dBm |
| package, bank and rectifier, VOUT forced through 10 ohm | model and coldstart (search, grid, check run) | 30 ps | 40 ps not run |
| whole IP, VOUT free on the 100 pF store | clamp (every run), whole (the run to PGOOD) | 40 ps | 50 ps read 1.45 mV low at ss_cold, -10 dBm, and device voltages up to 5.3 mV low |

We chose each step by running the bench's circuit at that step and at the reference, from
the same start and for the same time, with the corner's kit models as signoff sets them
(`make integration`, benches/integration.py under benches/integration.toml). Delivered
current must agree over the same window, and VOUT at the end of the same free run.

The forms' comparisons come from three passes. The 20 ps table below is `make integration`
at commit 0bb6f59 and later (the benches' decks did not change between), run once at each
corner with the rectifier and trim bank from their extracted layouts. A 30 ps pass of `make
integration` at commit c01a10a, at tt and ss_cold, took the 5 ps references of the 20 ps pass
wherever the deck was the same (REFERENCE_RUNS) and put the held, front-end and store forms
within 0.62% of current and 0.41 mV of VOUT of the reference. Its table stood in a build
folder that was not kept, so only those bounds are recorded here; the first 30 ps pass at tt
is below. The 40 ps and 50 ps figures of
the store form, and the 40 ps figures of the held form, are from a scratch driver that ran
benches/integration.py's own decks and readers for those forms alone at commit 96653cc, with
signoff's header and extracted netlist of each corner and a 5 ps reference run beside each.

Store form (VOUT on 100 pF into 100 kohm, from 0.85 V at -10 dBm or held at 1.7 V until
0.05 us at +5 dBm, 0.8 us):

| Power | Corner | Figure | 40 ps | 50 ps | 5 ps | 40 ps difference | 50 ps difference |
|---|---|---|---|---|---|---|---|
| -10 dBm | tt | VOUT, end (V) | 0.88527 | 0.88530 | 0.88500 | +0.27 mV | +0.30 mV |
| +5 dBm | tt | VOUT, end (V) | 1.78935 | 1.78922 | 1.78960 | -0.24 mV | -0.38 mV |
| +5 dBm | tt | VOUT, peak (V) | 1.79021 | 1.79006 | 1.79046 | -0.25 mV | -0.40 mV |
| -10 dBm | ss_cold | VOUT, end (V) | 0.86986 | 0.86925 | 0.87070 | -0.84 mV | -1.45 mV |
| +5 dBm | ss_cold | VOUT, end (V) | 1.81676 | 1.81663 | 1.81697 | -0.22 mV | -0.34 mV |
| +5 dBm | ss_cold | VOUT, peak (V) | 1.81796 | 1.81783 | 1.81820 | -0.24 mV | -0.37 mV |

Held form at 40 ps (VOUT held through 100 ohm at 1.0 V or 1.7 V, mean over the last 0.1 us
of 0.35 us):

| Power | Corner | 40 ps (uA) | 5 ps (uA) | Difference |
|---|---|---|---|---|
| -10 dBm | tt | 15.381 | 15.333 | +0.31% |
| +5 dBm | tt | 139.09 | 140.62 | -1.09% |
| -10 dBm | ss_cold | 13.318 | 13.443 | -0.93% |
| +5 dBm | ss_cold | 140.32 | 141.85 | -1.08% |

The clamp bench reads device voltages as well as VOUT, and a peak read at the time points
of a run misses the crest of the RF swing between them. The clamp screen at the code of the
largest device voltage (tt code 5, ss_cold code 3, +5 dBm onto 1.70 V, 0.5 us) was run at
5, 30, 40 and 50 ps with the same scratch driver:

| Corner | Figure | 5 ps | 30 ps | 40 ps | 50 ps |
|---|---|---|---|---|---|
| tt | VOUT peak (V) | 1.78994 | 1.78980 | 1.78968 | 1.78954 |
| tt | largest device voltage, xrect.x9 drain to gate (V) | 1.88959 | 1.88843 | 1.88858 | 1.88907 |
| tt | every device voltage above 1.5 V, against 5 ps | | -1.64 to -0.07 mV | -3.04 to -0.01 mV | -5.26 to +0.04 mV |
| ss_cold | VOUT peak (V) | 1.81867 | 1.81854 | 1.81844 | 1.81830 |
| ss_cold | largest device voltage, xrect.x9 drain to gate (V) | 2.06816 | 2.06769 | 2.06678 | 2.06729 |
| ss_cold | every device voltage above 1.5 V, against 5 ps | | -1.60 to +0.19 mV | -2.81 to +0.24 mV | -5.21 to +1.21 mV |

So device_stress and body_stress_v read up to 3 mV low at 40 ps, against 1.6 mV at 30 ps.
That is the cost of the 40 ps step, which takes 17 to 33% less CPU than 30 ps on the same
screen run (41.4 s against 34.5 s, and 40.4 s against 27.0 s, in two pairs of runs side by
side at ff_hot, code 0), the largest cut of the clamp bench's CPU that keeps every run it
makes (run times, below). The row's
figure at tt stands 61 mV below its limit, and at ss_cold it fails by 118 mV for another
reason (below).

The 20 ps pass of every form at both corners, with the first 30 ps pass at tt:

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

The first pass at 30 ps, at tt (its held deck still set vout by .ic):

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

### Harvest from held runs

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

### Efficiency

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

### Ripple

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

### Front-end model and cold start

The block runs of the model and coldstart benches (trim search on the front end, 16 grid
runs and the check run) use the trapezoidal rule instead of their own gear at 50 ps: first
at 20 ps, as in the table below, and from commit c01a10a at 30 ps, the held form's step.
At 30 ps the model bench read iout_error_pct 1.552% and margin_ua 5.313 uA at tt, and
1.651% and 6.436 uA at ff_hot (`signoff sim ... model`, one run a corner).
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

### Harvest, efficiency, ripple and model before and after, single runs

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

### Settling and the worst strap code

The clamp, whole and startup benches and the production trim search integrate every RF run
with the trapezoidal rule (the deck lines come from `rfbench.transient`). Before, the whole
and startup benches and the trim search ran gear at 50 ps, and the clamp bench ran the
trapezoidal rule at a 34 ps step (a 32nd of the RF period). Every figure in this part is
from `signoff sim signoff/sacharvest.toml BENCH --corner CORNER` with the benches as they
stood at commit 9f29bcb, when every one of these runs took 30 ps, with the rectifier and trim bank extracted (capacitance
only) and the other blocks schematic, one ngspice thread a run. The store runs have since
moved to 40 ps (integration, above), which moved the clamp's figures by under 0.2 mV at
ff_hot (`signoff sim ... clamp --corner ff_hot` at commit 9f80aef: vout_max_v 1.7554 V,
device_stress_v 1.7667 V).

#### Settled readings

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

#### Worst strap code in the clamp bench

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
those corners. Every clamp run ramps the RF over 0.2 us; RF at full amplitude from its first
cycle adds the whole swing at once and takes this diode over 1.95 V at every corner, a case
the bench does not run yet (signoff/pending, stress-rf-at-once). A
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

#### Run plans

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
| low start | in the startup bench, 4 and 2.5 us | in the whole bench after its run: 3.2 us from 0.3 V at 20 ps, and two or three held runs for the level kept from above |

The window of the phase estimator was cut from the records of the unchanged bench at tt:
over 0.2, 0.3, 0.4 and 0.6 us it gave 74.6, 74.8, 75.0 and 75.2° at +5 dBm, and the 76°
bound over 0.3 to 2.0 us at -3 dBm. At ff_hot the -3 dBm response needs 1.0 us.

The low start moved to the whole bench, to share the cost between the two benches, and the
low_start row reads `whole.low_start_mv`. For a while it had a bench of its own (commit
c8a1406), which ran the same trim search again; it now runs after the whole run at the code
that its search found (commit 9f80aef). Its level from above comes from held runs as in the
harvest bench, in place of the free run from 1.0 V in the table. The start-up margin levels
stay in the startup bench, whose figures the start-up plot reads.

The droop figure changed its meaning. It was the fall of VOUT in the first microsecond after
RF removal, mostly the 100 kohm load's own 177 mV. It is now the charge that the shunt takes
after RF removal, over the 100 pF store (`droop_mv`), once the shunt current has settled.

#### Clamp, whole and startup before and after, single runs

Before: the README's clean-clone run (gear for whole and startup, code 4 in the clamp bench),
and for the clamp bench at tt also a run of the unchanged bench at commit 9f29bcb. After: the
benches at commit 9f29bcb, with every run at 30 ps and the low start from a free run at
1.0 V. Codes are the trimmed codes of the whole and startup benches and the worst codes of
the clamp bench.

Clamp bench. Before at tt is a run of the unchanged bench (code 4); before at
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

#### Failures met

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

### Power-good and clamp mismatch benches

The power-good decks (pgood, pgood_slow, pgood_no_ref, pgood_brownout), idle and
clamp_mismatch took about 80 CPU minutes in the last clean-clone run, nearly all of it in
the 30 fixed-seed samples at each of tt, ss_cold and ff_hot. They now take about 5 CPU
minutes with every sample, and every row still judges its own condition or a harsher one.
Unless a scratch run is named, every figure below is from `signoff sim
signoff/sacharvest.toml BENCH --corner ...` on this machine, in single-thread runs with
other simulations beside them. Every deck uses the schematics of divider, bias, clamp and
pgood, and clamp_mismatch and idle also contain the extracted rectifier and trim bank
(capacitance only).

#### What changed

| Bench | Before | Now | Evidence |
|---|---|---|---|
| pgood, pgood_slow, pgood_no_ref, pgood_brownout | whole IP, feed at 0 V through the package | divider, bias, clamp and pgood connected as in the IP | nominal figures unchanged (table below) |
| pgood | 0.85 to 1.05 V, 20 us at the top, down to 0.7 V, 310 us at 50 ns steps | 0.85 to 1.02 V and down to 0.8 V at the same 2 mV/us, 205 us at 100 ns steps | with the whole IP and the old draws, all 30 samples at tt within 0.15 mV (rise), 0.25 mV (hysteresis) and 0.03 mV (start) of the old bench |
| pgood_brownout | 104 us, holds of 25 and 24 us at 1.2 V and 12 us at 0.4 V, trapezoidal at 10 ns | 55 us, holds of 8 us at 1.2 V and 4 us at 0.4 V, gear at 50 ns, PGOOD must be still at the end of each hold | core settled within 0.1 mV 5 us after each rise (ss_cold), PGOOD down within 3 us of each fall, gear checked against trapezoidal at 5 ns |
| clamp_mismatch | +5 dBm through the package, 0.4 us at 34 ps steps | a 20 kohm source that leads the rectifier's current, 0.8 us at 1 ns steps | every one of 30 samples at each corner reads 5.1 to 6.5 mV above the RF run |
| idle | mean over 40 to 60 us | the same mean, printed only while the current has settled | |

##### Power-good decks without the rectifier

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

##### Brown-out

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

##### Drive for clamp_mismatch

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

The drive was measured against the rectifier at code 4, while a part runs at whatever code it
is strapped to, and the clamp bench's screen found the highest VOUT at code 0 at every
corner. Held runs of the whole IP at +5 dBm with VOUT at 1.7 V (scratch, 30 ps, the held
form of the integration bench with its code changed) delivered 129.4 uA at code 0 against
122.3 uA at code 4 at tt, and 149.2 against 139.8 uA at ff_hot, so code 0 puts the
rectifier near 185 uA at ff_hot, still under the drive's 200 uA. The deck's straps then moved
from code 4 to code 0, where no strap powers a driver from VOUT, after the clean-clone run of
commit 9f80aef. `signoff sim signoff/sacharvest.toml clamp_mismatch --corner
tt,ss_cold,ff_hot --samples 30` of the deck at code 0 gave mean + 3 sigma 1.83760, 1.86808
and 1.79789 V, 0.02 to 0.04 mV above code 4 (1.83758, 1.86804 and 1.79785 V in the
clean-clone run), so the tables, which round both alike, keep the clean-clone figures.

##### Idle current

The current from VOUT still falls slowly at the end of the 60 us run, with a time constant
of about 30 us at tt (a 200 us record: 0.9558 uA over 40 to 60 us, 0.9488 uA settled). It
reads about 7 nA high, which is the safe side of the row's upper limit. The deck now
compares the means over 40 to 50 us and 50 to 60 us and prints the figure only when their
difference, carried over 40 us, is under 0.02 uA. At tt that comes to 7 nA.

##### Figures before and after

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

##### Problems met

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

### Every row before and after

Before is the README's clean-clone run before this work (commit 845fb79 and its README up to
commit 96653cc: gear at 50 ps for the long RF benches, the clamp bench at code 4, the old
power-good decks). After is the clean-clone run of commit 9f80aef under `taskset -c 0,1`
(values.csv of its `signoff run`). The RF path is extracted in both; model rows come from
the fitted model.

| Row | Unit | tt before | tt after | ss_cold before | ss_cold after | ff_hot before | ff_hot after |
|---|---|---|---|---|---|---|---|
| vout_m10dbm | V | 1.294 | 1.3439 | 1.196 | 1.2836 | 1.271 | 1.2972 |
| s11_m10dbm | dB | -16.3 | -18.23 | -18.7 | -22.77 | -12.4 | -13.57 |
| vout_p5dbm | V | 1.798 | 1.8001 | 1.831 | 1.8339 | 1.754 | 1.7554 |
| clamp_phase_margin | deg | 75.2 | 74.24 | 70.2 | 67.9 | 76 (bound) | 76 (bound) |
| device_stress | V | 1.808 | 1.8886 | 1.842 | 2.0668 | 1.762 | 1.7667 |
| pg_rise, mean -/+ 3 sigma | V | 0.940 to 0.971 | 0.9335 to 0.9728 | 0.942 to 0.974 | 0.9358 to 0.9748 | 0.942 to 0.973 | 0.9350 to 0.9757 |
| pg_hysteresis | mV | 85.9 | 85.82 | 88.1 | 88.07 | 83.8 | 83.81 |
| pg_low_at_start | V | 0.009 | 0.0093 | 0.015 | 0.0150 | 0.005 | 0.0048 |
| pg_slow_low | V | 0.001 | 0.0014 | 0.005 | 0.0053 | 0.0001 | 0.00013 |
| pg_slow_rise | V | 0.954 | 0.9541 | 0.955 | 0.9556 | 0.956 | 0.9561 |
| pg_low_no_ref | V | 0.002 | 0.0020 | 0.006 | 0.0058 | 0.0003 | 0.00026 |
| pg_brownout, worst of 30 | V | 0.013 | 0.000016 | 0.002 | 0.0000022 | 0.013 | 0.000015 |
| idle_current | uA | 0.956 | 0.9558 | | | | |
| whole_typical | us | 2.60 | 2.225 | | | | |
| whole_corners | us | 2.60 | 2.225 | 3.61 | 2.977 | 2.17 | 1.902 |
| cold_start_margin | uA | 4.41 | 5.914 | 2.91 | 4.406 | 5.56 | 7.099 |
| low_start | mV | 0.35 | 1.00 | 0.60 | 3.51 | 0.01 | 0.69 |
| settled_ripple | mV | 0.029 | 0.053 | 0.068 | 0.217 | 0.034 | 0.206 |
| clamp_mismatch, mean + 3 sigma | V | 1.832 | 1.8376 | 1.862 | 1.8680 | 1.793 | 1.7978 |
| efficiency (stretch) | % | 16.7 | 17.85 | | | | |
| model_iout_error | % | 1.06 | 1.544 | 1.02 | 1.630 | 0.87 | 1.661 |
| model_margin | uA | 5.40 | 5.314 | 3.84 | 3.785 | 6.48 | 6.435 |
| cold_start (stretch) | ms | 8.95 | 9.121 | 10.94 | 11.228 | 7.60 | 7.660 |

The codes moved with the integration: the whole IP's trim search found 4, 3 and 6 (before 3,
2 and 5), the harvest's lowest S11 5, 4 and 7 (before 4, 3 and 6), and the front-end search
4, 3 and 6 as before. Moves beyond the accuracy change, row by row:

- vout_m10dbm and s11_m10dbm: besides the integration (about 90 mV of the rise at ss_cold,
  above), the bench now reads a level solved from held runs at the code with the lowest S11,
  with the straps drawing the drivers' current from VOUT through 1 kohm.
- vout_p5dbm, device_stress and the clamp's other figures are the worst over eight codes,
  which code 4 was not: the highest VOUT comes at code 0, an empty store, at every corner,
  and the largest device voltage in a burst onto a core held at 1.70 V, a case the bench did
  not run before. That case fails device_stress at ss_cold (listed).
- clamp_phase_margin is now read over 0.4 us after a burst from 1.0 V at code 0, where it was
  read over 0.6 us after an empty store at code 4; the 0.2 us shorter window alone gave
  0.2 degrees less on the old records.
- pg_rise is judged on new mismatch draws, since the power-good decks no longer carry the
  rectifier and bank (mean 2.5 mV lower, 3 sigma 20 mV against 16 mV); with the whole IP
  each sample gave the old trip within 0.15 mV.
- pg_brownout: the old figures were the trapezoidal rule's ringing at 10 ns; gear at 50 ns
  agrees with trapezoidal at 5 ns within 0.11 mV on every sample.
- whole_corners and cold_start_margin follow the trimmed code, one code up with more current.
- low_start now compares a free run from 0.3 V with a level solved from held runs, where it
  compared two free runs. The held runs read 0.7 to 3.5 mV lower than the free run, which
  errs towards the row's upper limit.
- settled_ripple reads over a shorter window after a start near the level, which holds a
  little of the approach and errs high.
- clamp_mismatch is driven by a source ahead of the rectifier at every instant, 5.1 to 6.5 mV
  above the RF run on every sample, a harsher case.
- model_iout_error rose from about 1.0% to 1.5 to 1.7% once the fit's grid and check ran at
  30 ps (0.74 to 1.27% at 20 ps), which we did not trace further; cold_start moved by 0.8 to
  2.6% with the refitted model.

### Run times

CPU seconds of each bench at each corner, as the spans of its run folders (first file to
last write), one ngspice thread a run. The last column is the clean-clone run of commit
9f80aef under `taskset -c 0,1`, whose whole .ci/run took 92 min 36 s of wall time. The
attempts before it were timed on another machine (below), attempt 1 by the user seconds
of single-bench runs (`signoff sim`, one run a corner) and attempt 2 by the folders of a
clean-clone run under `taskset -c 0,1` that was cut off by the machine's shutdown, read while
it ran (bench runs that had finished by then).

| Bench | Attempt 1: tt, ss_cold, ff_hot | Attempt 2: tt, ss_cold, ff_hot | Attempt 3 (commit 9f80aef): tt, ss_cold, ff_hot |
|---|---|---|---|
| harvest | 114, 102, 222 | 109, 88, 205 | 281, 207, 477 |
| clamp | 471, 502, 502 | 439, 482, 580 | 840, 846, 757 |
| whole (with the low start in attempts 1 and 3) | 366, 522, 442 | 172, 214, 172 | 673, 749, 714 |
| lowstart (a bench of its own in attempt 2) | | not read | |
| startup | 380, 355, 405 | 315 at tt | 708, 733, 893 |
| model | 144, 162, 156 | 80, 87, 95 | 143, 150, 153 |
| coldstart | 126, 138, 138 | 85, 84, 89 | 135, 137, 150 |
| efficiency (tt) | 174 | 150 | 377 |
| ripple | 84, 84, 78 | not read | 196, 188, 140 |
| clamp_mismatch, 30 samples | 46, 38, 40 | not read | 105, 92, 90 |
| pgood, 31 samples | 36, 31, 32 | about 57 a corner | 54, 54, 51 |
| pgood_brownout, 30 samples | 21, 24, 28 | not read | 35, 36, 37 |
| pgood_slow, pgood_no_ref, idle | under 4 a run | not read | 1 to 3 a run |
| planted faults | | not read | 398 (rectifier, model bench) and 20 (pgood) |
| main configuration | about 100 minutes | not finished | 177 minutes |

The clean-clone run of commit b9ad851 ran attempt 3's benches (the clamp_mismatch deck at code
0 and the whole bench's trip print changed, not their runs' length) under `taskset -c 0,1`
with an empty HOME: the main configuration's rows took 163.1 CPU minutes by their run
folders' spans and the planted faults 7.1 (399 and 24 s), 170 in all; clamp took 680, 707
and 719 s, whole 695, 822 and 839 s and startup 714, 752 and 773 s at tt, ss_cold and
ff_hot; .ci/run took 89 min 28 s. The reference deck was not timed on that machine.

Attempt 1 is the cut of the three parts of this work: the power-good and mismatch decks
(about 80 to 5 CPU minutes), harvest and efficiency from held runs, the clamp bench with
its screen at every code, and whole and startup at 30 ps with settled readings; model and
coldstart then ran at 20 ps. Attempt 2 set the step by form (20 ps on the hold capacitance,
30 ps for held currents and the store) and moved the low start into a bench of its own,
with its level from above from held runs. Attempt 3 runs the store at 40 ps, chosen against
the reference (above), and runs the low start in the whole bench after its run, so that it
shares the trim search.

The machines differ. The hold-capacitance deck at tt (30 ps, 0.8 us) took 34 s on the
machine of attempts 1 and 2, and 73 s alone and 83 s beside the clean-clone run on the
machine of attempt 3, so that machine ran these decks about 2.2 to 2.4 times slower. The
comparison that does not depend on the machine is a pair of runs side by side: the 40 ps
step took 17 to 33% less CPU than 30 ps on the same clamp screen (integration, above), and
the shared trim search saves three to five held runs of 0.35 us a corner. On attempt 3's
machine the clamp's eight screen runs took 27 to 43 s each at ff_hot, its two empty stores
129 and 124 s, the burst onto 1.0 V 148 s and the -3 dBm step 125 s (single-bench run
beside one other); the whole bench at ss_cold spent 105 s in its trim search, 210 s in the
run to PGOOD, 417 s in the low start's free run from 0.3 V and 70 s in its two held runs.

The budget of two cores is missed on attempt 3's machine by about a factor of two, and the
clamp, whole and startup benches pass 8 minutes at every corner there. The largest costs
left are the clamp's screen over eight codes with its two empty stores, the start-up levels
near the drivers' turn-on (0.8 us each), and the low start's 3.2 us at 20 ps; each is set
by the condition that its row judges (above), and a cheaper form of any of
them was not built.

### Open

- The CPU budget of two cores is not met on the machine of the last clean-clone run (run
  times, above): the main configuration took 177 CPU minutes by its run folders' spans,
  nine bench runs took more than 8 minutes at a corner, and .ci/run took 92 min 36 s under
  `taskset -c 0,1`. The same deck ran 2.2 to 2.4 times slower on that machine than on the one
  where the benches were timed while they were being cut, so the minutes depend on the
  host as much as on the benches. signoff/pending lists it as cpu-budget, with the three
  attempts.
- device_stress fails at ss_cold (the top rectifier diode in the burst onto 1.70 V, RF
  rising over 0.2 us), and at every corner for RF that arrives at once, and stays listed
  until the nfet rectifier.
- The slow drift of the held currents is bounded and taken off the start-up margin, not
  settled.
- At ff_hot the start-up dip lies at or below 0.6 V, the lowest level near the turn-on.
- At ff_hot the harvest's best code is 7, the top of the range; the tune is solved again
  with the nfet rectifier.

