* clamp set point under mismatch: +5 dBm onto a core running just below the clamp
.include ../ip/trim_bank.spice
.include ../ip/rectifier.spice
.include ../ip/divider.spice
.include ../ip/bias.spice
.include ../ip/clamp.spice
.include ../ip/pgood.spice
.include ../ip/sacharvest.spice
.include package.spice

* +5 dBm behind the package, rising in 0.2 us
venvelope envelope 0 pwl(0 0 0.2u 1.1247)
bemf emf 0 v = v(envelope)*sin(5.749114e9*time)
xpkg emf port rf 0 package

* harvester at code 4 with a 100 pF store and 100 kohm
xdut rf vout 0 vref 0 0 vout pgood sacharvest
cstore vout 0 100p
rload vout 0 100k
cpgood pgood 0 50f

vreference reference 0 {vref}
rreference reference vref 10k

* The store is held at 1.7 V until 0.05 us, where the operating point settles the bias, so
* VOUT meets the clamp within 0.2 us of RF-on and the run only has to cover the approach and
* the settling. A bare .ic on the store let one mismatch draw at ss_cold run away to 20 V in
* the first 4 ns, which no current in the circuit can do, so the solver is kept off that path.
vprecharge precharge 0 1.7
sprecharge vout precharge release 0 precharge_switch
vrelease release 0 pwl(0 1 0.05u 1 0.051u 0)
.model precharge_switch sw vt=0.5 vh=0.1 ron=10 roff=1e12

* The operating point goes straight to gmin stepping. One mismatch draw at ss_cold and one at
* ss_cold_low_rc sent the first plain Newton step through the gate load's voltage coefficient
* out of range, which voids the run, although gmin stepping then found the operating point.
* All 30 draws at ss_cold give the same peaks either way.
.option noopiter

.save v(vout)
.tran 34p 0.4u 0 34p

.control
run
meas tran vout_peak max v(vout)
meas tran vout_before avg v(vout) from=0.3u to=0.35u
meas tran vout_late avg v(vout) from=0.35u to=0.4u
* A VOUT still moving by more than 1 mV over the last 0.05 us may not have reached its
* highest level yet, so no figure is printed and the row counts the run as unmeasured.
if abs(vout_late - vout_before) > 1m
  echo "clamp_mismatch: VOUT still moving over the last 0.05 us, no figure"
else
  echo "vout_max_v = $&vout_peak"
  echo "vout_late_v = $&vout_late"
end
.endc
.end
