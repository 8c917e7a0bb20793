* rectifier: four-stage Dickson of diode-connected lvt devices
.subckt rectifier rf vout vss

* Every diode whose cathode is a hold node (xd2, xd4, xd6, xd8) is an lvt pfet in its own
* n-well, with gate, drain and body on that hold node. Its n-well junction then lies from a
* hold node to vss, where it costs nothing, and no oxide sees more than the stage's reverse
* voltage. The others (xd1, xd3, xd5, xd7) are nfets with the body on vss, so every nfet
* gate sits on vss or a hold node and never on a pump node's peak. With nfets on vss in the
* even places the gate of xd4 reached 1.956 V above its body at +5 dBm at ss_cold, and an
* nfet with its body on the anode needs an isolated p-well, whose junction to the deep
* n-well (about 27 fF) lies across its own diode. See the design notes.

* nfet diodes: w 16 um in 2 fingers of 8 um, l 0.35 um. At ss_cold the lvt threshold is
* lower at l 0.35 um than at 0.15 um, so 1.0 V needs 3.5% less input power, with 8 fF less
* on rf. The drain (anode) is the shared middle diffusion, the cathode the two outer ones.
xd1 vss vss pump1 vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.35 nf=2 ad=2.32 pd=16.58 as=4.64 ps=33.16
xd3 hold1 hold1 pump2 vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.35 nf=2 ad=2.32 pd=16.58 as=4.64 ps=33.16
xd5 hold2 hold2 pump3 vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.35 nf=2 ad=2.32 pd=16.58 as=4.64 ps=33.16
xd7 hold3 hold3 pump4 vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.35 nf=2 ad=2.32 pd=16.58 as=4.64 ps=33.16

* pfet diodes: w 32 um in 4 fingers of 8 um, l 0.35 um, twice the nfets' width for the
* holes' lower mobility. The source (anode) is the outer and middle diffusions.
xd2 hold1 hold1 pump1 hold1 sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 nf=4 ad=4.64 pd=33.16 as=6.96 ps=49.74
xd4 hold2 hold2 pump2 hold2 sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 nf=4 ad=4.64 pd=33.16 as=6.96 ps=49.74
xd6 hold3 hold3 pump3 hold3 sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 nf=4 ad=4.64 pd=33.16 as=6.96 ps=49.74
xd8 vout vout pump4 vout sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 nf=4 ad=4.64 pd=33.16 as=6.96 ps=49.74

* pump capacitors, 0.6 pF: about 15 times a diode's capacitance. The bottom plate is on rf,
* where the match absorbs it, so that it does not divide the pump swing.
xcp1 pump1 rf sky130_fd_pr__cap_mim_m3_1 w=17.2 l=17.2
xcp2 pump2 rf sky130_fd_pr__cap_mim_m3_1 w=17.2 l=17.2
xcp3 pump3 rf sky130_fd_pr__cap_mim_m3_1 w=17.2 l=17.2
xcp4 pump4 rf sky130_fd_pr__cap_mim_m3_1 w=17.2 l=17.2

* hold capacitors, 1 pF, bottom plate on vss; the last one is the on-core store
xch1 hold1 vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xch2 hold2 vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xch3 hold3 vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xch4 vout vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
.ends rectifier
