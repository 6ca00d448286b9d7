talvo bias start-up

* ==============================================================================
* startup.sp : bias start-up on an enable edge and a slow input ramp
* ==============================================================================

.include $ROOT/benches/bias_users.spice

* ------------------------------------------------------------------------------
* Sources
* ------------------------------------------------------------------------------

* One instance serves both cases, so that a mismatch sample compares its own
* settled currents. Case a (the defaults) steps EN at 10 us with VIN at the
* supply. Case b ties EN to VIN and ramps both from 0 over 100 us.
.param sup0 = {vdd}
.param en10 = 0
.param en1001 = {vdd}
.param drain0 = 1
.param tkick = 25u

* the rail's 200 pF of storage, without which the solver stalls at the
* enable edge in some mismatch samples
vsup  sup   0    pwl(0 {sup0} 100u {vdd})
rsup  sup   vin  1
cvin  vin   0    200p
vmeas vin   vbias 0
xbias vbias 0 en enb bgood pbias nbias talvo_bias

ven   enin  0    pwl(0 0 10u {en10} 10.01u {en1001} 100u {vdd})
ren   enin  en   1k

* A bench kick on pbias starts the core whatever its own start-up does, so
* the settled value is the operating current even where the start-up fails.
* It lasts 1.5 us, because 0.5 us no longer lifted the extracted core, with
* its four cascodes on ncas, past the start-up clamp.
ikick pbias 0 pulse(0 2u {tkick} 10n 10n 1.5u 1)

* The P-side drains follow the ramp in case b, so that no drain junction
* forward-biases into the well while VIN is low.
xref  dref  pbias vin vin sg13_hv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
vref  dref  0    pwl(0 {drain0} 100u 1)
xload vin pbias nbias pdrain bias_users
vpd   pdrain 0   pwl(0 {drain0} 100u 1)

* ------------------------------------------------------------------------------
* Measurements
* ------------------------------------------------------------------------------

.control
set num_threads=1
save i(vref) i(vmeas) v(en) v(vin) v(bgood)

* A failed measure keeps the value set here, and the deck then stops with an
* error before it prints a figure.
let unset = -999
let ioff = unset
let vsup = unset
let tstarta = unset
let ia2 = unset
let iasettled = unset
let tbg = unset
let ion = unset

* case a. Steps of up to 20 ns stopped at "timestep too small" on vin at
* the enable edge and at bgood's trip in some mismatch samples.
tran 10n 30u 0 10n

* power-down current, and the supply for the bgood threshold
meas tran ioff avg i(vmeas) from=8u to=9.9u
meas tran vsup find v(vin) at=9.9u
let vhalf = vsup / 2

* 2 us after the edge and settled at 30 us, after the kick. tstarta fails
* when the reference never reaches a tenth of its typical value.
meas tran tstarta when i(vref)=0.5u rise=1
meas tran ia2 find i(vref) at=12u
meas tran iasettled avg i(vref) from=29u to=30u
meas tran tbg trig v(en) val=$&vhalf rise=1 targ v(bgood) val=$&vhalf rise=1
meas tran ion avg i(vmeas) from=29u to=30u

* Case a's figures are kept as variables, since vectors stay in their plot.
set keep_ioff = "$&ioff"
set keep_vsup = "$&vsup"
set keep_tstarta = "$&tstarta"
set keep_ia2 = "$&ia2"
set keep_iasettled = "$&iasettled"
set keep_tbg = "$&tbg"
set keep_ion = "$&ion"

* case b
let en10 = $keep_vsup * 0.1
let en1001 = $keep_vsup * 0.1001
alterparam sup0 = 0
alterparam en10 = $&en10
alterparam en1001 = $&en1001
alterparam drain0 = 0
alterparam tkick = 115u
reset
tran 10n 130u 0 10n

let tstartb = unset
let ib100 = unset
let ibsettled = unset
let tlogic = unset
let bgood_at_logic = unset
let ibgramp = unset
let vbgramp = unset

meas tran tstartb when i(vref)=0.5u rise=1
meas tran ib100 find i(vref) at=100u
meas tran ibsettled avg i(vref) from=129u to=130u

* bgood is read against half of VIN, from the moment VIN can drive logic
* (0.6 V), so a flag already high then counts as rising at that moment. The
* search stops before the kick, whose current would count as reference
* current, and a flag that stays low until then reads 0. The first sample
* above the threshold is taken as a vector minimum, because a when-measure
* that finds nothing would void the run.
let bgood_over = v(bgood) - 0.5 * v(vin)
meas tran tlogic when v(vin)=0.6 rise=1
meas tran bgood_at_logic find bgood_over at=tlogic
let searched = (bgood_over gt 0) * (time ge tlogic) * (time lt 114e-6)
let candidates = time + (1 - searched)
let tbgramp = vecmin(candidates)
let bgood_rose = 1
if tbgramp gt 0.5
  let bgood_rose = 0
  let tbgramp = 114u
end

* The current is read 0.5 us before bgood's edge. On the drawn bias the
* comparator's switching couples into pbias for about 0.3 us, and a reading
* at the edge came out 9% high at slow_cold.
let tbgread = tbgramp - 0.5u
meas tran ibgramp find i(vref) at=tbgread
meas tran vbgramp find v(vin) at=tbgramp

let failed = ($keep_ioff eq unset) + ($keep_vsup eq unset) + ($keep_tstarta eq unset) + ($keep_ia2 eq unset) + ($keep_iasettled eq unset) + ($keep_tbg eq unset) + ($keep_ion eq unset) + (tlogic eq unset) + (bgood_at_logic eq unset) + (tstartb eq unset) + (ib100 eq unset) + (ibsettled eq unset) + (ibgramp eq unset) + (vbgramp eq unset)
if failed > 0
  echo "startup: $&failed measures failed"
  quit 1
end

* Both cases end at the same supply, so a case that settles more than 2% away
* from the other has stuck in a second operating point.
let difference = abs(ibsettled / $keep_iasettled - 1)
if difference > 0.02
  echo "startup: settled currents differ by $&difference"
  quit 1
end

let ratioa = $keep_ia2 / $keep_iasettled
let ratiob = ib100 / ibsettled
let ratio = ratioa
if ratiob < ratioa
  let ratio = ratiob
end
let bgratio = bgood_rose * ibgramp / ibsettled
let iref = $keep_iasettled * 1e6
let bgus = $keep_tbg * 1e6
let ioffua = $keep_ioff * 1e6
let ionua = $keep_ion * 1e6

echo "current_ratio = $&ratio"
echo "ratio_edge = $&ratioa"
echo "ratio_ramp = $&ratiob"
echo "bgood_ratio = $&bgratio"

* A flag that never rose has no input to report, so bgood_vin_v is left out
* and its row reads as not measured. Stopping here instead would void the
* run, and with it the current_ratio that the start-up fault must fail.
if bgood_rose > 0
  echo "bgood_vin_v = $&vbgramp"
else
  echo "startup: bgood did not rise on the ramp"
end
echo "iref_ua = $&iref"
echo "bgood_us = $&bgus"
echo "iin_off_ua = $&ioffua"
echo "iin_on_ua = $&ionua"
.endc

.end
