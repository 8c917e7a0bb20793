* pgood testbench: 4 ms ramp with vref at 0 V until VOUT reaches 0.5 V
.include ../ip/divider.spice
.include ../ip/bias.spice
.include ../ip/clamp.spice
.include ../ip/pgood.spice

* VOUT ramp, 0 to 1.05 V in 4 ms
vsource source 0 pwl(0 0 4m 1.05)
rsource source vout 1k

* vref holds 0 V below VOUT 0.5 V, then steps to its value in 1 us
.param t_valid = {4m*0.5/1.05}
vreference reference 0 pwl(0 0 {t_valid} 0 {t_valid + 1u} {vref})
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
save v(vout) v(pgood)
tran 1u 4m 0 2u

* The crossing is found on the vectors rather than with meas, so that a missing edge
* leaves no stale value. The figure is printed only when VOUT reached 0.90 V.
let points = length(time)
let index = vector(points)

* highest PGOOD before VOUT first reaches 0.90 V
let reached = index + points*(v(vout) lt 0.9)
let k_up = vecmin(reached)
if k_up < points
  let pg_low = vecmax(v(pgood)*(index lt k_up))
  echo "pg_low_max_v = $&pg_low"
else
  echo "pgood_no_ref: VOUT never reached 0.90 V, no figure"
end
.endc

.end
