* idle current from VOUT at 1.2 V with no RF, code 4
.include ../ip/trim_bank.spice
.include ../ip/rectifier.spice
.include ../ip/divider.spice
.include ../ip/bias.spice
.include ../ip/clamp.spice
.include ../ip/pgood.spice
.include ../ip/sacharvest.spice
.include package.spice

* no RF: the feed rests at 0 V through 50 ohm and the inductor
vemf emf 0 0
xpkg emf port rf 0 package
xdut rf vout 0 vref trim0 trim1 trim2 pgood sacharvest
cpgood pgood 0 50f

* VOUT ramped from 0 V, since the divider's poly can settle at a false operating point
vsupply supply 0 pwl(0 0 10u 1.2)
rsupply supply vout 100

vref_source vref_bench 0 pwl(0 0 5u 0.6)
rref vref_bench vref 10k

rstrap2 vout trim2 1k
rstrap1 trim1 0 1k
rstrap0 trim0 0 1k

.tran 10n 60u 0 50n

.control
save v(vout) i(vsupply) v(pgood)
run
meas tran supply_avg avg i(vsupply) from=40u to=60u
meas tran pg_end avg v(pgood) from=55u to=60u
let i_ua = -supply_avg*1e6
echo "i_vout_ua = $&i_ua"
echo "pgood_v = $&pg_end"
.endc
.end
