* clamp: VOUT shunt regulator, tap_clamp against vref, balance at VOUT 1.773 V
.subckt clamp vout tap_clamp vref ibias vss

* bias input, turned around for a pmos tail
xmbias ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1.5 uA from the bias cell at VOUT 1.85 V
xmcopy pbias ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ twice xmbias, so pbias follows a fast VOUT edge
xmpbias pbias pbias vout vout sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ two units of xmtail, lvt for 0.6 V of headroom at the tail
xmtail tail pbias vout vout sky130_fd_pr__pfet_01v8_lvt w=36 l=1 ad=10.44 as=10.44 pd=72.58 ps=72.58 $ 18 units, 27 uA at VOUT 1.85 V at ss_cold

* input pair
* pmos, so that with no tail current nothing flows from VOUT into the gate resistor: an nmos
* pair passes 0.6 uA at 1.2 V from its mirror through the pair into the resistor.
xmin_tap mirror tap_clamp tail vout sky130_fd_pr__pfet_01v8_lvt w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ wide for weak inversion at 12 uA
xmin_ref gate vref tail vout sky130_fd_pr__pfet_01v8_lvt w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ matched to xmin_tap

* mirror load
* The output device is 4.5/8 of the diode, so the gate sits at 0.53 V at balance and the shunt
* is close to turning on. That saves about 0.1 V of VOUT at full shunt current.
xmload_tap mirror mirror vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ L 1 for output resistance, Vgs near 0.65 V
xmload_ref gate mirror vss vss sky130_fd_pr__nfet_01v8 w=4.5 l=1 ad=1.31 as=1.31 pd=9.58 ps=9.58 $ skewed, see above

* gate load, 100 kohm
xrgate gate vss vss sky130_fd_pr__res_xhigh_po_0p35 l=13.55 $ 100 kohm: with 35 fF on the gate, a pole near 80 MHz

* shunt, 0.32 mA at a 0.9 V gate at ss_cold
xmshunt vout gate vss vss sky130_fd_pr__nfet_01v8 w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58

* divider trim
* The divider's capacitive ratio at tap_clamp is 0.29 against 22/65 resistive, and pgood's inputs
* lower it. The pair's n-well at VOUT makes up most of that, and this 8 fF the rest. Without the
* trim the clamp acts near 2.1 V on a fast VOUT edge.
xccomp vout tap_clamp sky130_fd_pr__cap_mim_m3_1 w=2 l=2
cbp_comp vout vss 0.16f

* wiring
cw_gate gate vss 3f
cw_mirror mirror vss 2f
cw_tail tail vss 2f
cw_ibias ibias vss 2f
cw_pbias pbias vss 2f
.ends clamp
