* trim_bank: shunt MIM bank on rf, 3-bit binary, straps high at vout
.subckt trim_bank rf trim0 trim1 trim2 vss

* fixed part, 24 fF. The synthesis asks for 110 fF from the bank at code 4 at tt, or 41 fF
* fixed. With 36 fF the harvest runs found the best S11 at code 3 at tt, 1 at ss_cold and
* 5 at ff_hot, so the fixed part was made one step (12 fF) smaller.
xc_fixed rf vss sky130_fd_pr__cap_mim_m3_1 w=3.31 l=3.31

* switched units 15, 30 and 60 fF; an off switch leaves about 20% of its unit on rf,
* so the effective step is 12 fF. The step is kept small so that a code-4 unit whose
* switch is still off early in a cold start detunes the match by only 48 fF.
xc_unit0 rf node0 sky130_fd_pr__cap_mim_m3_1 w=2.59 l=2.59
xc_unit1 rf node1 sky130_fd_pr__cap_mim_m3_1 w=3.72 l=3.72
xc_unit2 rf node2 sky130_fd_pr__cap_mim_m3_1 w=5.33 l=5.33

* bottom-plate switches, lvt so that they are on early in a cold start; 0.4 um a fF
* keeps each branch's Q above 30 with the gate at 1.0 V at ss_cold
xs0 node0 trim0 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=2 ad=0.87 pd=6.58 as=1.74 ps=13.16
xs1 node1 trim1 vss vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=2 ad=1.74 pd=12.58 as=3.48 ps=25.16
xs2 node2 trim2 vss vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.15 nf=4 ad=3.48 pd=25.16 as=5.22 ps=37.74

* bottom plates and wiring
cbp0 node0 vss 0.3f
cbp1 node1 vss 0.6f
cbp2 node2 vss 1.2f
cw_rf rf vss 3f
cw0 node0 vss 1f
cw1 node1 vss 1f
cw2 node2 vss 1f
.ends trim_bank
