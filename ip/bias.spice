* bias: PTAT reference from VOUT, a flat current for pgood and a clamp current that rises with VOUT

* One segment of the start-up pull-up, gate on vss: four lvt pfets of l 5 in series stand
* for one of l 20. At l 10 and above the kit's model swings a floating stack node several
* volts below vss when VOUT rises fast.
.subckt bias_pull top bottom well vss
xp0 mid1 vss top well sky130_fd_pr__pfet_01v8_lvt w=0.42 l=5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp1 mid2 vss mid1 well sky130_fd_pr__pfet_01v8_lvt w=0.42 l=5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp2 mid3 vss mid2 well sky130_fd_pr__pfet_01v8_lvt w=0.42 l=5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp3 bottom vss mid3 well sky130_fd_pr__pfet_01v8_lvt w=0.42 l=5 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends bias_pull

.subckt bias vout ibias_pg ibias_clamp vss

* beta multiplier, both branches about 50 nA in weak inversion: I = n VT ln(4) / R
xmp1 nb pb vout vout sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lvt keeps Vsg near 0.45 V, so the loop holds from VOUT 0.7 V
xmp2 pb pb vout vout sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ long for output resistance
xmn1 nb nb vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ W/L 0.5 puts 50 nA in weak inversion
xmn2a pb nb ns vss sky130_fd_pr__nfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ four units against xmn1 give K = 4
xmn2b pb nb ns vss sky130_fd_pr__nfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn2c pb nb ns vss sky130_fd_pr__nfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn2d pb nb ns vss sky130_fd_pr__nfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xr ns vss vss sky130_fd_pr__res_xhigh_po_0p35 l=130 $ 0.96 Mohm sets 50 nA at 27 C

* start-up: x stays high until the loop runs, then xms2 holds it low
xms3_1 vout s1 vout vss bias_pull $ ten segments in series: beats the leakage of xms2 from 0.6 V, and stays under xms2 at 1.95 V
xms3_2 s1 s2 vout vss bias_pull
xms3_3 s2 s3 vout vss bias_pull
xms3_4 s3 s4 vout vss bias_pull
xms3_5 s4 s5 vout vss bias_pull
xms3_6 s5 s6 vout vss bias_pull
xms3_7 s6 s7 vout vss bias_pull
xms3_8 s7 s8 vout vss bias_pull
xms3_9 s8 s9 vout vss bias_pull
xms3_10 s9 x vout vss bias_pull
xms2 x nb vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ W/L 8 times xmn1's, well above the pull-up at 1.95 V ff_hot
xms1 pb x vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ kick from pb to vss; a kick into nb had only x - nb of drive and left the core under 5 nA for 5 us at ss, 0 C
* The stack is a slow RC line, so on a fast VOUT edge this capacitor lifts x instead.
xcsu vout x sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2 $ 20 fF against at most about 9 fF on x
cbp_su vout vss 0.4f

* pgood current, about 50 nA
xmp3 ibias_pg pb vout vout sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy of xmp2

* clamp current, rising smoothly with VOUT above about 1.4 V
* The gate sits on nb, so the knee is the core's Vgs plus a pfet Vth. There is no switch and
* no hysteresis, because a current that steps at one VOUT makes the store saw-tooth under a
* light load. Until the core runs nb is low and the current is on, which clamps RF-on into
* an empty store.
xmpc ibias_clamp nb sc vout sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long, so only 3 nA at VOUT 1.2 V at tt
xrc vout sc vss sky130_fd_pr__res_xhigh_po_0p35 l=6.75 $ 50 kohm of degeneration, about 1.1 uA at 1.77 V at ss_cold

* wiring
cw_nb nb vss 3f
cw_pb pb vss 3f
cw_ns ns vss 2f
cw_x x vss 2f
cw_sc sc vss 2f
.ends bias
