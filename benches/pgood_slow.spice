* pgood testbench: cold start over 10 ms, as from a 100 nF store
.include ../ip/divider.spice
.include ../ip/bias.spice
.include ../ip/clamp.spice
.include ../ip/pgood.spice

* VOUT ramp, 0 to 1.05 V in 10 ms
vsource source 0 pwl(0 0 10m 1.05)
rsource source vout 1k

* vref is valid above 0.5 V and follows VOUT below it
vreference reference 0 pwl(0 0 {10m*vref/1.05} {vref})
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
* nothing switches for most of the ramp, so the step can be large
tran 1u 10m 0 2u

* Crossings are found on the vectors rather than with meas, so that a missing edge
* leaves no stale value. A figure is printed only when its edge was found.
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
  echo "pgood_slow: VOUT never reached 0.90 V, no pg_low_max_v"
end

* rising trip
let rising = index + points*((excess le 0) or (time lt 100u))
let k_rise = vecmin(rising)
if k_rise < points
  let a = v(vout)[$&k_rise - 1]
  let b = v(vout)[$&k_rise]
  let ea = excess[$&k_rise - 1]
  let eb = excess[$&k_rise]
  let vth_rise = a + (b - a)*ea/(ea - eb)
  echo "vth_rise_v = $&vth_rise"
else
  echo "pgood_slow: PGOOD never rose, no vth_rise_v"
end
.endc

.end
