* whole harvester at -10 dBm, code 4, 100 pF from 0.85 V
.include ../ip/trim_bank.spice
.include ../ip/rectifier.spice
.include ../ip/divider.spice
.include ../ip/bias.spice
.include ../ip/clamp.spice
.include ../ip/pgood.spice
.include ../ip/sacharvest.spice
.include package.spice

* -10 dBm available from 50 ohm, envelope rising in 0.2 us
bemf emf 0 v = 0.2*min(time/0.2u, 1)*sin(2*3.14159265358979*915e6*time)
xpkg emf port rf 0 package
xdut rf vout 0 vref trim0 trim1 trim2 pgood sacharvest

* store and load off-core
cstore vout 0 100p
rload vout 0 100k
cpgood pgood 0 50f

vref_source vref_bench 0 {vref}
rref vref_bench vref 10k

* code 4 straps
rstrap2 vout trim2 1k
rstrap1 trim1 0 1k
rstrap0 trim0 0 1k

.ic v(vout)=0.85 v(xdut.xrect.hold3)=0.64 v(xdut.xrect.hold2)=0.43 v(xdut.xrect.hold1)=0.21
.options method=gear
.tran 10p 10u 0 50p

.control
save v(vout) v(pgood)
run
meas tran vout_end avg v(vout) from=9.9u to=10u

* first time at which PGOOD is above VOUT/2, found on the vectors so that a run with no
* trip prints a failing figure
let above = v(pgood) gt v(vout)/2
let candidate = above*time + (1 - above)*1
let trip = vecmin(candidate)
if trip < 1
  let trip_us = trip*1e6
  echo "pg_trip_us = $&trip_us"
else
  echo "pg_trip_us = 99"
end
echo "vout_end_v = $&vout_end"
.endc
.end
