* divider: VOUT taps for the clamp and power-good comparators
.subckt divider vout tap_fall tap_rise tap_clamp vss

* 65 units of 61.5 kohm (leff 8.3 um) in four segments, vss upward: 22, 19, 4, 20
* l = units * 8.3 + 0.0592 to put the model's length offset back
xr_clamp tap_clamp vss vss sky130_fd_pr__res_xhigh_po_0p35 l=182.66
xr_rise tap_rise tap_clamp vss sky130_fd_pr__res_xhigh_po_0p35 l=157.76
xr_fall tap_fall tap_rise vss sky130_fd_pr__res_xhigh_po_0p35 l=33.26
xr_top vout tap_fall vss sky130_fd_pr__res_xhigh_po_0p35 l=166.06

* speed-up capacitors, C = 4.4 pF / units, so the taps track VOUT above the RC corner
xc_clamp tap_clamp vss sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xc_rise tap_rise tap_clamp sky130_fd_pr__cap_mim_m3_1 w=10.61 l=10.61
xc_fall tap_fall tap_rise sky130_fd_pr__cap_mim_m3_1 w=23.3 l=23.3
xc_top vout tap_fall sky130_fd_pr__cap_mim_m3_1 w=10.34 l=10.34

* bottom plates (met3, 2% of each MIM) sit on the lower node; taps carry 3 fF of wiring
cbp_rise tap_clamp vss 4.6f
cbp_fall tap_rise vss 22f
cbp_top tap_fall vss 4.4f
cw_clamp tap_clamp vss 3f
cw_rise tap_rise vss 3f
cw_fall tap_fall vss 3f
.ends divider
