* pgood testbench: 10 us start-up, then a slow sweep through both trips
.include ../ip/divider.spice
.include ../ip/bias.spice
.include ../ip/clamp.spice
.include ../ip/pgood.spice

* VOUT reaches 0.85 V in 10 us, then moves at 2 mV/us up to 1.02 V and back down to 0.8 V
vsource source 0 pwl(0 0 10u 0.85 95u 1.02 205u 0.8)
rsource source vout 1k

* vref is valid above 0.5 V and follows VOUT below it
vreference reference 0 pwl(0 0 {10u*vref/0.85} {vref})
rreference reference vref 10k

* The divider, bias, clamp and pgood are connected as in the IP, so that the clamp's input
* and bias branch load the divider and the bias as in use. With no RF the rectifier and
* trim bank only load rf and put a few pF on the driven VOUT, so they are left out.
xdiv vout tap_fall tap_rise tap_clamp 0 divider
xbias vout ibias_pg ibias_clamp 0 bias
xclamp vout tap_clamp vref ibias_clamp 0 clamp
xpg vout tap_rise tap_fall vref ibias_pg pgood 0 pgood

* loads
cpgood pgood 0 50f
cwire pgood 0 2f

.control
tran 100n 205u

* Crossings are found on the vectors rather than with meas, so that a missing edge
* leaves no stale value. A figure is printed only when its edges were found.
let points = length(time)
let index = vector(points)
let excess = v(pgood) - 0.5*v(vout)

* highest PGOOD before VOUT first reaches 0.90 V
let reached = index + points*(v(vout) lt 0.9)
let k_up = vecmin(reached)
if k_up < points
  let pg_low = vecmax(v(pgood)*(index lt k_up))
  echo "pg_low_max_v = $&pg_low"
else
  echo "pgood: VOUT never reached 0.90 V, no pg_low_max_v"
end

* rising trip, then the falling trip after it
let rising = index + points*((excess le 0) or (time lt 1u))
let k_rise = vecmin(rising)
if k_rise < points
  let a = v(vout)[$&k_rise - 1]
  let b = v(vout)[$&k_rise]
  let ea = excess[$&k_rise - 1]
  let eb = excess[$&k_rise]
  let vth_rise = a + (b - a)*ea/(ea - eb)
  echo "vth_rise_v = $&vth_rise"
  let falling = index + points*((excess ge 0) or (index lt k_rise))
  let k_fall = vecmin(falling)
  if k_fall < points
    let a = v(vout)[$&k_fall - 1]
    let b = v(vout)[$&k_fall]
    let ea = excess[$&k_fall - 1]
    let eb = excess[$&k_fall]
    let vth_fall = a + (b - a)*ea/(ea - eb)
    let hyst = 1000*(vth_rise - vth_fall)
    echo "hyst_mv = $&hyst"
  else
    echo "pgood: PGOOD never fell, no hyst_mv"
  end
else
  echo "pgood: PGOOD never rose, no vth_rise_v or hyst_mv"
end
.endc

.end
