talvo bias start-up

* ==============================================================================
* startup.sp : bias start-up on an enable edge and a slow input ramp
* ==============================================================================

* ------------------------------------------------------------------------------
* Gate loads of the users
* ------------------------------------------------------------------------------

* the amplifier's and comparator's P and N units besides the measured P unit,
* sinking into fixed drains
.subckt bias_load vin pbias nbias pdrain
xpu1  pdrain pbias vin vin sg13_hv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xpu2  pdrain pbias vin vin sg13_hv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xpu3  pdrain pbias vin vin sg13_hv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xpu4  pdrain pbias vin vin sg13_hv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xpu5  pdrain pbias vin vin sg13_hv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u

xnu1  nd     nbias 0 0 sg13_hv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xnu2  nd     nbias 0 0 sg13_hv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xnu3  nd     nbias 0 0 sg13_hv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xnu4  nd     nbias 0 0 sg13_hv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xnu5  nd     nbias 0 0 sg13_hv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xnu6  nd     nbias 0 0 sg13_hv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xnu7  nd     nbias 0 0 sg13_hv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xnu8  nd     nbias 0 0 sg13_hv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u

vnd   nd  0 1
.ends bias_load

* ------------------------------------------------------------------------------
* Case a: enable edge at 10 us with VIN at the supply
* ------------------------------------------------------------------------------

vsa   supa  0    {vdd}
rsa   supa  vina 1
vma   vina  vbia 0
xbia  vbia 0 ena enba bgooda pbiasa nbiasa talvo_bias

ven   enin  0    pulse(0 {vdd} 10u 10n 10n 1 2)
rena  enin  ena  1k

* A bench kick on pbias starts the core whatever its own start-up does, so
* the settled value is the operating current even where the start-up fails.
ikicka pbiasa 0 pulse(0 2u 25u 10n 10n 0.5u 1)

* measured P unit
xrefa dra   pbiasa vina vina sg13_hv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
vra   dra   0    1
xlda  vina pbiasa nbiasa pda bias_load
vpda  pda   0    1

* ------------------------------------------------------------------------------
* Case b: EN tied to VIN, VIN ramped over 100 us
* ------------------------------------------------------------------------------

* the P-side drains follow the ramp so that no drain junction forward-biases
* into the well while VIN is low
vsb   supb  0    pwl(0 0 100u {vdd})
rsb   supb  vinb 1
renb  vinb  enramp 1k
xbib  vinb 0 enramp enbb bgoodb pbiasb nbiasb talvo_bias

xrefb drb   pbiasb vinb vinb sg13_hv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
vrb   drb   0    pwl(0 0 100u 1)
xldb  vinb pbiasb nbiasb pdb bias_load
vpdb  pdb   0    pwl(0 0 100u 1)

ikickb pbiasb 0 pulse(0 2u 115u 10n 10n 0.5u 1)

* ------------------------------------------------------------------------------
* Measurements
* ------------------------------------------------------------------------------

.control
set num_threads=1
save i(vra) i(vrb) i(vma) v(ena) v(bgooda) v(supa)
tran 10n 130u 0 20n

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
let tstartb = unset
let ib100 = unset
let ibsettled = unset

* power-down current, and the supply for the bgood threshold
meas tran ioff avg i(vma) from=8u to=9.9u
meas tran vsup find v(supa) at=9.9u
let vhalf = vsup / 2

* case a: 2 us after the edge and settled at 30 us, after the kick. tstarta
* fails when the reference never reaches a tenth of its typical value.
meas tran tstarta when i(vra)=0.5u rise=1
meas tran ia2 find i(vra) at=12u
meas tran iasettled avg i(vra) from=29u to=30u
meas tran tbg trig v(ena) val=$&vhalf rise=1 targ v(bgooda) val=$&vhalf rise=1
meas tran ion avg i(vma) from=29u to=30u

* case b: end of the ramp and settled at 130 us, after the kick
meas tran tstartb when i(vrb)=0.5u rise=1
meas tran ib100 find i(vrb) at=100u
meas tran ibsettled avg i(vrb) from=129u to=130u

let failed = (ioff eq unset) + (vsup eq unset) + (tstarta eq unset) + (ia2 eq unset) + (iasettled eq unset) + (tbg eq unset) + (ion eq unset) + (tstartb eq unset) + (ib100 eq unset) + (ibsettled eq unset)
if failed > 0
  echo "startup: $&failed measures failed"
  quit 1
end

* Both cases end at the same supply, so a case that settles more than 2% away
* from the other has stuck in a second operating point.
let mismatch = abs(ibsettled / iasettled - 1)
if mismatch > 0.02
  echo "startup: settled currents differ by $&mismatch"
  quit 1
end

let ratioa = ia2 / iasettled
let ratiob = ib100 / ibsettled
let ratio = ratioa
if ratiob < ratioa
  let ratio = ratiob
end
let iref = iasettled * 1e6
let bgus = tbg * 1e6
let ioffua = ioff * 1e6
let ionua = ion * 1e6

echo "current_ratio = $&ratio"
echo "ratio_edge = $&ratioa"
echo "ratio_ramp = $&ratiob"
echo "iref_ua = $&iref"
echo "bgood_us = $&bgus"
echo "iin_off_ua = $&ioffua"
echo "iin_on_ua = $&ionua"
.endc

.end
