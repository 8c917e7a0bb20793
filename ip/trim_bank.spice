* trim_bank: shunt MIM bank on rf, 3-bit binary, straps high at vout
.subckt trim_bank rf trim0 trim1 trim2 vss

* No fixed part. The match asks for 123 fF at code 4 at tt, which a fixed 16 to 20 fF
* would give, but the best codes span 2 (ss_cold) to 5 (ff_hot), so code 4 is placed one
* step low to keep ss_cold within reach.

* switched units 22, 44 and 89 fF; an off switch leaves about 20% of its unit on rf,
* so the effective step is about 18 fF
xc_unit0 rf node0 sky130_fd_pr__cap_mim_m3_1 w=3.17 l=3.17
xc_unit1 rf node1 sky130_fd_pr__cap_mim_m3_1 w=4.54 l=4.54
xc_unit2 rf node2 sky130_fd_pr__cap_mim_m3_1 w=6.52 l=6.52

* bottom-plate switches, lvt so that they are on early in a cold start; 0.4 um a fF
* keeps each branch's Q above 30 with the gate at 1.0 V at ss_cold
xs0 node0 trim0 vss vss sky130_fd_pr__nfet_01v8_lvt w=9 l=0.15 nf=2 ad=1.31 pd=10.16 as=2.61 ps=20.32
xs1 node1 trim1 vss vss sky130_fd_pr__nfet_01v8_lvt w=18 l=0.15 nf=4 ad=2.61 pd=20.32 as=3.92 ps=30.48
xs2 node2 trim2 vss vss sky130_fd_pr__nfet_01v8_lvt w=36 l=0.15 nf=8 ad=5.22 pd=40.64 as=6.53 ps=50.8

* bottom plates and wiring
cbp0 node0 vss 0.4f
cbp1 node1 vss 0.9f
cbp2 node2 vss 1.8f
cw_rf rf vss 3f
cw0 node0 vss 1f
cw1 node1 vss 1f
cw2 node2 vss 1f
.ends trim_bank
