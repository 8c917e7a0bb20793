* pgood: power-good comparator on the divider taps, hysteresis by tap selection
.subckt pgood vout tap_rise tap_fall vref ibias pgood vss

* bias input and tail
xbias_diode ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ weak inversion at 50 nA, long for mirror accuracy
xtail_a common ibias vss vss sky130_fd_pr__nfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ four units give a 300 nA tail; at 200 nA one mismatch draw at ss_cold still left PGOOD at 0.25 V as a 1 us brown-out passed 0.6 V
xtail_b common ibias vss vss sky130_fd_pr__nfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ saturated from 0.1 V, where the common node sits at ss_cold
xtail_c common ibias vss vss sky130_fd_pr__nfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ as xtail_a
xtail_d common ibias vss vss sky130_fd_pr__nfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ as xtail_a

* tap selection
* PGOOD low reads tap_rise and PGOOD high reads tap_fall, so the rising trip is the ratio alone
xrise_n tap pgood_b tap_rise vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, drives a gate only
xrise_p tap pgood tap_rise vout sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ lvt passes 0.6 V at low VOUT
xfall_n tap pgood tap_fall vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, drives a gate only
xfall_p tap pgood_b tap_fall vout sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ lvt passes 0.6 V at low VOUT

* input pair
xin_tap mirror tap common vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 16 um2 for offset, wide for weak inversion and a high common node
xin_ref first vref common vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matches xin_tap

* mirror load
* a pfet_01v8 load would need about 1 V of Vsg at ss_cold, more than VOUT leaves, so the loads are lvt
xload_tap mirror mirror vout vout sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 8 um2 for offset, Vsg about 0.5 V at ss_cold
xload_ref first mirror vout vout sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches xload_tap

* VOUT detector
* ready stays low until xsense out-sources half the bias current, near VOUT 0.62 V at ff_hot
* and 0.78 V at ss_cold. vref is only valid above VOUT 0.5 V, so the comparator is ignored
* until then.
* Before the bias runs ready floats, but xlimit is then off as well.
xsense ready vss vout vout sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ long, so the trip follows |Vth| rather than channel length
xready_sink ready ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half the bias current

* current-limited inverter
* pgood_b is pulled low only through a copy of the bias current, and only while ready is
* high. Otherwise xhold_p holds it at VOUT, so PGOOD stays low whatever first does.
xsecond_p pgood_b first vout vout sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ lifts pgood_b in 70 ns at ss_cold, leaks 20 nA at ff_hot
xhold_p pgood_b ready vout vout sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ lvt to lift pgood_b at VOUT 0.4 V, long to leak little at ff_hot
xsecond_n pgood_b first enable vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ short, so first carries little gate
xenable enable ready limit vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ opens the stack while ready is low
xlimit limit ibias vss vss sky130_fd_pr__nfet_01v8 w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 3:1 copy, well above the leakage of xsecond_p at ff_hot

* output driver
* the standard-vt pull-up cannot lift PGOOD before the logic has headroom
xdrive_p pgood pgood_b vout vout sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ charges 52 fF in under 1 us at ss_cold, low leakage at ff_hot
xdrive_n pgood pgood_b vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lvt and wide, 4 uA with its gate at VOUT 0.6 V at ss_cold and under 1 nA off at ff_hot

* wiring
cw_ibias ibias vss 2f
cw_common common vss 2f
cw_tap tap vss 2f
cw_mirror mirror vss 2f
cw_first first vss 2f
cw_limit limit vss 1f
cw_enable enable vss 1f
cw_ready ready vss 2f
cw_pgood_b pgood_b vss 2f
.ends pgood
