talvo core ea

* ==============================================================================
* core_ea.sp : open-loop DC gain of talvo_ea with its bias
* ==============================================================================

* ------------------------------------------------------------------------------
* Supply, enable and bias
* ------------------------------------------------------------------------------

vsup  sup   0    {vdd}
rsup  sup   vin  1
xbias vin 0 en enb bgood pbias nbias talvo_bias

ven   enin  0    {vdd}
ren   enin  en   1k

* ------------------------------------------------------------------------------
* Amplifier under test
* ------------------------------------------------------------------------------

* fb is swept against vref, and vout is held at its regulated level
vvref refin 0    {vref}
rvref refin vref 10k
vdiff fbin  refin 0
rfb   fbin  fb   10k
vvout hold  0    1.2
rvout hold  vout 1

* the clamp tap as the divider holds it at 1.2 V, through its 1.5 kohm
vclamp tapin 0   0.5714
rclamp tapin clamp 1.5k

xea   vin 0 en enb bgood vref fb gate vout pbias nbias clamp talvo_ea

* the pass device as the gate's load
xmp   vout  gate vin vin sg13_hv_pmos w=600u l=0.4u ng=60
+ as=117p ad=114p ps=643.4u pd=622.8u

* ------------------------------------------------------------------------------
* Measurements
* ------------------------------------------------------------------------------

* A coarse sweep finds where the gate crosses the middle of its swing, and a
* fine sweep of 1 mV around that point gives the largest slope. The slope is
* taken with its sign, so an amplifier that pulls the gate the wrong way
* reads 0 dB. The bias leaves its zero-current state only through its
* start-up path, so ngspice reaches the first point of each sweep by its
* transient fallback.
.control
set num_threads=1
save v(gate)

dc vdiff -30m 30m 0.1m
let gate_high = vecmax(v(gate))
let gate_low = vecmin(v(gate))
let gate_mid = (gate_high + gate_low) / 2

let unset = -999
let diff_mid = unset
meas dc diff_mid when v(gate)=$&gate_mid
if diff_mid eq unset
  echo "core_ea: the gate never crosses the middle of its swing"
  quit 1
end

let lo = diff_mid - 0.5m
let hi = diff_mid + 0.5m
dc vdiff $&lo $&hi 1u
let slope = deriv(v(gate))
let peak = vecmax(slope)

if peak > 1
  let gain_db = 20 * log10(peak)
else
  let gain_db = 0
end
echo "gain_db = $&gain_db"
.endc

.end
