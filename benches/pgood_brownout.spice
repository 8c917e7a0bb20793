* pgood testbench: brown-outs from 1.2 V to 0.4 V in 1 us and in 10 us
.include ../ip/divider.spice
.include ../ip/bias.spice
.include ../ip/clamp.spice
.include ../ip/pgood.spice

* A load drains the store, so VOUT is driven through 100 ohm. It rises to 1.2 V, falls
* in 1 us at 35 us, holds 0.4 V for 12 us, returns to 1.2 V and falls again in 10 us.
vsource source 0 pwl(0 0 10u 1.2 35u 1.2 36u 0.4 48u 0.4 58u 1.2 82u 1.2 92u 0.4 104u 0.4)
rsource source vout 100

* vref is valid above 0.5 V and follows VOUT below it
vreference reference 0 pwl(0 0 {10u*vref/1.2} {vref})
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

* Every source is at 0 V at the start, so the run skips the operating point. In one
* mismatch draw the clamp's poly gate resistor overflowed while it was being solved.
* Steps stay at 10 ns, since 50 ns steps left PGOOD ringing by up to 0.17 V after a fall.
tran 10n 104u 0 10n uic

* Levels are found on the vectors rather than with meas, so that a missing edge leaves
* no stale value. The figure is printed only when both falls were measured.
let points = length(time)
let index = vector(points)
let fall_start = vector(2)
let hold_end = vector(2)
let fall_start[0] = 35u
let hold_end[0] = 48u
let fall_start[1] = 82u
let hold_end[1] = 104u
let worst = 0
let valid = 1

* each fall counts only if PGOOD was high just before it
let j = 0
repeat 2
  let t0 = fall_start[j]
  let t1 = hold_end[j]
  let before = index + points*(time lt t0)
  let k_before = vecmin(before)
  if v(pgood)[k_before] lt 0.9*v(vout)[k_before]
    let valid = 0
  end
  let passed = index + points*((time lt t0) or (v(vout) gt 0.6))
  let k_pass = vecmin(passed)
  if k_pass < points
    let window = (index ge k_pass) and (time le t1)
    let level = vecmax(v(pgood)*window)
    if level gt worst
      let worst = level
    end
  else
    let valid = 0
  end
  let j = j + 1
end

if valid
  echo "pg_brownout_max_v = $&worst"
else
  echo "pgood_brownout: PGOOD was not high before a fall, or VOUT never passed 0.6 V, no figure"
end
.endc

.end
