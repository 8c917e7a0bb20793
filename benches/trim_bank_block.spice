* trim bank alone: capacitance on rf at 915 MHz at each of the eight codes
.include ../ip/trim_bank.spice

.param vout_level=1.0 bit0=0 bit1=0 bit2=0

* straps from VOUT or vss through 1 kohm, as the top level ties them
vstrap0 level0 0 {vout_level*bit0}
vstrap1 level1 0 {vout_level*bit1}
vstrap2 level2 0 {vout_level*bit2}
rstrap0 level0 trim0 1k
rstrap1 level1 trim1 1k
rstrap2 level2 trim2 1k

* rf: small-signal drive through 1 ohm, held at 0 V by a large resistor
vrf drive 0 dc 0 ac 1
rdrive drive rf 1
rhold rf 0 100meg

xdut rf trim0 trim1 trim2 0 trim_bank

.control
let cap_ff = vector(8)
let index = 0
foreach b2 0 1
  foreach b1 0 1
    foreach b0 0 1
      alterparam bit0 = $b0
      alterparam bit1 = $b1
      alterparam bit2 = $b2
      reset
      destroy all
      let cap_ff[index] = -1
      ac lin 1 915meg 915meg
      let admittance = -i(vrf) / v(rf)
      let cap_ff[index] = imag(admittance) / (2 * pi * 915e6) * 1e15
      let index = index + 1
    end
  end
end

* a code whose run failed keeps -1, so no figure is printed from it
let measured = 1
let step_min = 1e9
let code = 0
repeat 8
  if cap_ff[code] < 0
    let measured = 0
  end
  if code > 0
    let step = cap_ff[code] - cap_ff[code - 1]
    if step < step_min
      let step_min = step
    end
  end
  let code = code + 1
end
if measured
  let first = cap_ff[0]
  let last = cap_ff[7]
  echo "c_code0_ff = $&first"
  echo "c_code7_ff = $&last"
  echo "step_min_ff = $&step_min"
end
.endc
.end
