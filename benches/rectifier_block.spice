* rectifier alone at -10 dBm: 915 MHz, 1.0 V peak through 50 ohm, 100 kohm on VOUT
.include ../ip/rectifier.spice

* 1.0 V peak is about what -10 dBm puts across the matched 5.5 kohm input. The inductor is
* left out: without the bank the rectifier alone is not matched, so the row sets the input
* amplitude that the matched network gives instead.
vrf source 0 sin(0 1.0 915meg)
rsource source rf 50
xdut rf vout 0 rectifier
rload vout 0 100k

* Every stage is precharged near the level it settles at, so that 0.6 us is enough at all
* three corners (from 0 V it takes about 0.5 us).
.ic v(vout)=1.8 v(xdut.hold3)=1.35 v(xdut.hold2)=0.85 v(xdut.hold1)=0.5

.tran 20p 0.6u 0 20p

.control
save v(vout)
run

* two windows of 100 RF periods at the end of the run
let period = 1/915e6
let t_end = 0.6e-6
let t_mid = t_end - 100*period
let t_start = t_end - 200*period
meas tran vout_early avg v(vout) from=$&t_start to=$&t_mid
meas tran vout_late avg v(vout) from=$&t_mid to=$&t_end

* A VOUT that still moves by more than 2 mV between the windows has not settled, so no
* figure is printed and the row counts the run as unmeasured.
if abs(vout_late - vout_early) > 2m
  echo "rectifier_block: VOUT still moving at the end of the run, no figure"
else
  echo "vout_v = $&vout_late"
end
.endc
.end
