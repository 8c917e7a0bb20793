* trim_bank: shunt MIM bank on rf, 3-bit binary, straps high at vout

* One weak pull-up segment, gate on vss: four lvt pfets of l 5 in series stand for one of
* l 20. At l 10 and above the kit's model swings a floating stack node several volts below
* vss when the strap rises.
.subckt trim_pull top bottom strap vss
xp0 mid1 vss top strap sky130_fd_pr__pfet_01v8_lvt w=0.42 l=5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp1 mid2 vss mid1 strap sky130_fd_pr__pfet_01v8_lvt w=0.42 l=5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp2 mid3 vss mid2 strap sky130_fd_pr__pfet_01v8_lvt w=0.42 l=5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp3 bottom vss mid3 strap sky130_fd_pr__pfet_01v8_lvt w=0.42 l=5 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends trim_pull

* Gate driver of one bottom-plate switch, powered from its own strap. It holds the gate at
* vss until the strap (VOUT) passes about 0.69 V, where a gate at VOUT turns the switch
* on, and then drives the gate to the strap. Gated straight from VOUT, a switch is half on
* near 0.6 V, a resistor close to its unit's reactance, and a cold start stalls there. The
* turn-on must also stay below the VOUT that the all-off bank reaches on its own (0.75 V at
* ss, 0 C with capacitors low), or a slow cold start stalls just under it.
.subckt trim_drive strap gate vss

* pull-up of the sense node, about 50 nA at 1.2 V, six segments
xpull0 strap stack1 strap vss trim_pull
xpull1 stack1 stack2 strap vss trim_pull
xpull2 stack2 stack3 strap vss trim_pull
xpull3 stack3 stack4 strap vss trim_pull
xpull4 stack4 stack5 strap vss trim_pull
xpull5 stack5 sense strap vss trim_pull

* threshold: a 5 V nfet in subthreshold loses to the pull-up until its gate (the strap)
* nears its threshold, then wins within about 50 mV. l 3 puts the DC crossing at 0.69 V
* (tt), 0.72 V (ss, 0 C) and 0.60 V (ff, 70 C). At l 2.5 a switch two codes above the
* trimmed one is still too lossy at ss, 0 C when it turns on.
xthreshold sense strap vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=3 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ l 3: turn-on below the all-off bank's VOUT, above a lossy switch

* level restore: sense stays near 0.3 to 0.5 V below the threshold, so an inverter would
* read it as low. This stage reads it against a weak pull-up instead.
xenable_pull strap enable strap vss trim_pull
xenable_sink enable sense vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* buffers, lvt so that they switch at 0.7 V at ss_cold, l 1 to limit the crossover current;
* each pair shares its source, and the gate-return device shares the output drain
xbuffer0_p enable_bar enable strap strap sky130_fd_pr__pfet_01v8_lvt w=0.84 l=1 ad=0.24 as=0.12 pd=2.26 ps=1.13
xbuffer0_n enable_bar enable vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.12 as=0.06 pd=1.42 ps=0.71
xbuffer1_p gate enable_bar strap strap sky130_fd_pr__pfet_01v8_lvt w=0.84 l=1 ad=0.24 as=0.12 pd=2.26 ps=1.13
xbuffer1_n gate enable_bar vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.06 as=0.06 pd=0.71 ps=0.71

* With its strap at vss the driver has no supply and the gate would float, pumped by the
* RF on the switch's drain. This diode returns it to the strap and is reverse or unbiased
* whenever the strap is high.
xgate_return gate gate strap vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.06 as=0.12 pd=0.71 ps=1.42
.ends trim_drive

.subckt trim_bank rf trim0 trim1 trim2 vss

* units 19, 38 and 76 fF; an off switch leaves about 20% of its unit on rf, so the step is
* about 13 fF at tt, 15 fF at ss_cold and 10 fF at ff_hot once extracted. The top plates face
* the switches, so the bottom plates sit on rf and add nothing to the off state.
* Every unit is the same 2.90 um square in one array, so the three branches scale together.
xc_unit0 node0 rf sky130_fd_pr__cap_mim_m3_1 w=2.90 l=2.90
xc_unit1a node1 rf sky130_fd_pr__cap_mim_m3_1 w=2.90 l=2.90
xc_unit1b node1 rf sky130_fd_pr__cap_mim_m3_1 w=2.90 l=2.90
xc_unit2a node2 rf sky130_fd_pr__cap_mim_m3_1 w=2.90 l=2.90
xc_unit2b node2 rf sky130_fd_pr__cap_mim_m3_1 w=2.90 l=2.90
xc_unit2c node2 rf sky130_fd_pr__cap_mim_m3_1 w=2.90 l=2.90
xc_unit2d node2 rf sky130_fd_pr__cap_mim_m3_1 w=2.90 l=2.90

* fixed part, one unit: on the extracted cells it brings the best codes from 5, 7 and about
* 4 (tt, ff_hot, ss_cold) back towards the middle of the range
xc_fixed vss rf sky130_fd_pr__cap_mim_m3_1 w=2.90 l=2.90

* bottom-plate switches, 0.5 um a fF: Q about 50 at ss_cold with the gate at 1.0 V
xs0 node0 gate0 vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=2 ad=1.45 pd=10.58 as=2.9 ps=21.16
xs1 node1 gate1 vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=4 ad=2.9 pd=21.16 as=4.35 ps=31.74
xs2 node2 gate2 vss vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 nf=8 ad=5.8 pd=42.32 as=7.25 ps=52.9

xdrive0 trim0 gate0 vss trim_drive
xdrive1 trim1 gate1 vss trim_drive
xdrive2 trim2 gate2 vss trim_drive
.ends trim_bank
