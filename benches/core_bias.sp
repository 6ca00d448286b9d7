talvo core bias

* ==============================================================================
* core_bias.sp : reference current of talvo_bias into its users
* ==============================================================================

.include $ROOT/benches/bias_users.spice

* ------------------------------------------------------------------------------
* Block under test
* ------------------------------------------------------------------------------

vsup  sup   0    {vdd}
rsup  sup   vin  1
xbias vin 0 en enb bgood pbias nbias talvo_bias

ven   enin  0    pwl(0 0 2u 0 2.01u {vdd})
ren   enin  en   1k

* measured P unit and the rest of the users
xref  dref  pbias vin vin sg13_hv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
vref  dref  0    1
xuse  vin pbias nbias pdrain bias_users
vpd   pdrain 0   1

* enable inputs of the amplifier and comparator
xcen  enb   0    cparasitic c=10f
xcbg  bgood 0    cparasitic c=10f

* ------------------------------------------------------------------------------
* Measurements
* ------------------------------------------------------------------------------

.control
set num_threads=1
save i(vref) v(bgood) v(vin)
tran 10n 12u 0 20n

let unset = -999
let iref = unset
let bgood_end = unset
let vsup = unset
meas tran iref avg i(vref) from=11u to=12u
meas tran bgood_end find v(bgood) at=12u
meas tran vsup find v(vin) at=12u

let failed = (iref eq unset) + (bgood_end eq unset) + (vsup eq unset)
if failed > 0
  echo "core_bias: $&failed measures failed"
  quit 1
end

let irefua = iref * 1e6
let bgood_share = bgood_end / vsup
echo "iref_ua = $&irefua"
echo "bgood_share = $&bgood_share"
.endc

.end
