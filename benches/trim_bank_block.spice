* trim bank alone: capacitance on rf at 915 MHz at each of the eight codes
.include ../ip/trim_bank.spice
.include package.spice

.param vout_level=1.0 bit0=0 bit1=0 bit2=0

* straps from VOUT or vss through 1 kohm, as the top level ties them
vstrap0 level0 0 {vout_level*bit0}
vstrap1 level1 0 {vout_level*bit1}
vstrap2 level2 0 {vout_level*bit2}
rstrap0 level0 trim0 1k
rstrap1 level1 trim1 1k
rstrap2 level2 trim2 1k

* rf: small-signal drive through the 50 ohm feed, the inductor and the pad; the bank's own
* admittance is read through a 0 V sense source at its pin
vrf emf 0 dc 0 ac 1
xpkg emf port rf 0 package
vsense rf bank_rf 0

xdut bank_rf trim0 trim1 trim2 0 trim_bank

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
      let admittance = i(vsense) / v(bank_rf)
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
