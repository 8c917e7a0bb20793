* clamp set point under mismatch: a drive ahead of the rectifier at +5 dBm onto a core running
* just below the clamp
.include ../ip/trim_bank.spice
.include ../ip/rectifier.spice
.include ../ip/divider.spice
.include ../ip/bias.spice
.include ../ip/clamp.spice
.include ../ip/pgood.spice
.include ../ip/sacharvest.spice
.include package.spice

* drive in place of the rectifier at +5 dBm
* Runs of the extracted rectifier and bank at code 4 with VOUT held delivered at most 174.7 uA
* (ff_hot) from 1.7 to 2.0 V, rising at up to 2.8 uA/ns and complete about 0.2 us after RF-on.
* Code 0 delivers the most at +5 dBm: with the whole IP and VOUT held at 1.7 V it gave 7.1 uA
* more than code 4 at tt and 9.5 uA more at ff_hot, which puts the rectifier near 185 uA.
* This source gives at least 200 uA up to VOUT 1.95 V, rises at 4.25 uA/ns and is complete
* at 0.05 us, so the clamp meets a larger and faster burst than the rectifier's at any code.
.param rdrive = 20k
.param vdrive = {1.95 + 200u*rdrive}
vdrive drive 0 pwl(0 1.7 0.05u {vdrive})
rdrive drive vout {rdrive}

* The whole IP with a 100 pF store and 100 kohm, the feed resting at 0 V through 50 ohm and
* the inductor. The rectifier stays in as a load on VOUT, and it keeps each mismatch draw on
* the same devices as in a run with RF. The straps are at code 0, the code with the highest
* VOUT in the clamp bench's screen at every corner, where no strap powers a driver from VOUT.
vemf emf 0 0
xpkg emf port rf 0 package
xdut rf vout 0 vref 0 0 0 pgood sacharvest
cstore vout 0 100p
rload vout 0 100k
cpgood pgood 0 50f

vreference reference 0 {vref}
rreference reference vref 10k

* The store is held at 1.7 V until 0.05 us, where the operating point settles the bias. A bare
* .ic on the store let one mismatch draw at ss_cold run away to 20 V in the first 4 ns.
vprecharge precharge 0 1.7
sprecharge vout precharge release 0 precharge_switch
vrelease release 0 pwl(0 1 0.05u 1 0.051u 0)
.model precharge_switch sw vt=0.5 vh=0.1 ron=10 roff=1e12

* The operating point goes straight to gmin stepping. One mismatch draw at ss_cold sent the
* first plain Newton step through the gate load's voltage coefficient out of range.
.option noopiter

.save v(vout)
.tran 1n 0.8u 0 1n

.control
run

* VOUT must have stopped moving. Its slope between the means of the last two 0.1 us
* windows, times the store's time constant against rdrive and the load (the slowest of
* the run), must stay under 2 mV.
let tau = 100p*(20k*100k/(20k + 100k))
let stop = time[length(time) - 1]
let vout_before = -1e30
let vout_late = -1e30
meas tran vout_before avg v(vout) from=0.6u to=0.7u
meas tran vout_late avg v(vout) from=0.7u to=0.8u
let vout_peak = vecmax(v(vout))
let drift = abs(vout_late - vout_before)/100n*tau
if stop < 0.799u
  echo "clamp_mismatch: the run stopped at $&stop s, no figure"
else
  if vout_before < -1e29 or vout_late < -1e29
    echo "clamp_mismatch: the settling windows were not measured, no figure"
  else
    if drift > 2m
      echo "clamp_mismatch: VOUT still moving, $&drift V over the store's time constant, no figure"
    else
      echo "vout_max_v = $&vout_peak"
      echo "vout_late_v = $&vout_late"
      echo "vout_drift_v = $&drift"
    end
  end
end
.endc
.end
