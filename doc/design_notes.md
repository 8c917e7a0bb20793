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
| vss, no deep n-well | 64 uW | chosen |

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

The Dickson rectifier needs about 66 uW at its input for VOUT 1.05 V into 100 kohm at tt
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

The harvest runs above show the stall of the second review's first case. With VOUT near
0.6 V the code-4 switch is barely on, its branch is lossy and the bank is 64 fF short.
The startup bench forces VOUT in steps and measures what the rectifier gives beyond the
load and the IP's draw. Its least margin sits at 0.6 V (see the README for the figures).
A fix is still open. Candidates are a larger unit switch, which costs LSB range, or a
bank whose code-4 state needs no switch to be on.
