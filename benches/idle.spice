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

* The current still falls by a few nA with a time constant of about 30 us (tt, 200 us run),
* so it reads slightly high. Its change over the last 20 us, carried on for 40 us, must stay
* under 0.02 uA, or no figure is printed.
let supply_early = 1
let supply_late = 1
meas tran supply_early avg i(vsupply) from=40u to=50u
meas tran supply_late avg i(vsupply) from=50u to=60u
meas tran pg_end avg v(pgood) from=55u to=60u
let drift_ua = abs(supply_late - supply_early)/10u*40u*1e6
let stop = time[length(time) - 1]
if stop < 59.9u or supply_early > 0.5 or supply_late > 0.5
  echo "idle: the supply current was not measured, no figure"
else
  if drift_ua > 0.02
    echo "idle: the supply current still moves by $&drift_ua uA, no figure"
  else
    let i_ua = -(supply_early + supply_late)/2*1e6
    echo "i_vout_ua = $&i_ua"
    echo "pgood_v = $&pg_end"
  end
end
.endc
.end
