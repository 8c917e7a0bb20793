* pgood testbench: brown-outs from 1.2 V to 0.4 V in 1 us and in 10 us
.include ../ip/divider.spice
.include ../ip/bias.spice
.include ../ip/clamp.spice
.include ../ip/pgood.spice

* A load drains the store, so VOUT is driven through 100 ohm. It rises to 1.2 V, falls
* in 1 us at 18 us, holds 0.4 V for 4 us, returns to 1.2 V and falls again in 10 us.
* The core has settled within 0.1 mV 5 us after each rise (ss_cold), so 8 us at 1.2 V will do.
vsource source 0 pwl(0 0 10u 1.2 18u 1.2 19u 0.4 23u 0.4 33u 1.2 41u 1.2 51u 0.4 55u 0.4)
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
* The trapezoidal rule left PGOOD ringing after a fall, by up to 0.17 V at 50 ns steps and
* about 10 mV at 10 ns, so the run integrates with gear. Over 30 samples at tt and ss_cold,
* gear at 50 ns agreed with the trapezoidal rule at 5 ns within 0.11 mV.
option method=gear
tran 50n 55u 0 50n uic

* Levels are found on the vectors rather than with meas, so that a missing edge leaves
* no stale value. The figure is printed only when both falls were measured and PGOOD
* was still at the end of both holds.
let points = length(time)
let index = vector(points)
let fall_start = vector(2)
let hold_end = vector(2)
let fall_start[0] = 18u
let hold_end[0] = 23u
let fall_start[1] = 41u
let hold_end[1] = 55u
let worst = 0
let valid = 1
let stop = time[points - 1]
if stop < 54.9u
  let valid = 0
end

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

  * PGOOD's slope over the last 1 us of the hold, carried on for 12 us, must move it by
  * under 2 mV
  let t_half = t1 - 0.5u
  let t_start = t1 - 1u
  let early = -1e30
  let late = -1e30
  meas tran early avg v(pgood) from=$&t_start to=$&t_half
  meas tran late avg v(pgood) from=$&t_half to=$&t1
  if early < -1e29 or late < -1e29
    let valid = 0
  else
    let drift = abs(late - early)/0.5u*12u
    if drift gt 2m
      let valid = 0
    end
  end
  let j = j + 1
end

if valid
  echo "pg_brownout_max_v = $&worst"
else
  echo "pgood_brownout: the run stopped early, PGOOD was not high before a fall, VOUT never passed 0.6 V or PGOOD was still moving, no figure"
end
.endc

.end
