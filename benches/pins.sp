talvo pin levels

* ==============================================================================
* pins.sp : EN and CLK thresholds, VREF input capacitance
* ==============================================================================

.include $ROOT/ip/talvo_ldo.spice
.include sg13g2_stdcell.spice

* ------------------------------------------------------------------------------
* Sources
* ------------------------------------------------------------------------------

vsupply vin_src 0 pwl(0 0 0.2u {vdd})
rsupply vin_src vin 1
csupply vin 0 200p

* EN rises over 10 us from 1 us and falls over 10 us from 31 us
venable en_src 0 pwl(0 0 1u 0 11u {vdd} 31u {vdd} 41u 0)
renable en_src en 1k

* 10 mV at 1 MHz on VREF from 25 us, its current read by vmeter
vrefsrc vref_src 0 dc {vref} sin({vref} 10m 1meg 25u)
rref    vref_src vref_meter 10k
vmeter  vref_meter vref 0

* CLK rises over 5 us from 15 us and falls back by 25 us, with VOUT settled
vclock clk_src 0 pwl(0 0 15u 0 20u 1.2 25u 0)
rclock clk_src clk 1k

* ------------------------------------------------------------------------------
* Regulator and the clock's first cell
* ------------------------------------------------------------------------------

xldo  vin 0 vout en vref pg rst_n talvo_ldo
xcout vout 0 cap_cmim w=70u l=70u m=41
xpg   pg 0 cparasitic c=10f
xrst  rst_n 0 cparasitic c=10f

xclock clk_buffered clk vout 0 sg13g2_buf_1
xclkld clk_buffered 0 cparasitic c=10f

* half-rail references for the measures, outside the circuit
bhalfin  half_vin  0 v = 0.5 * v(vin)
bhalfout half_vout 0 v = 0.5 * v(vout)

* ------------------------------------------------------------------------------
* Measures
* ------------------------------------------------------------------------------

.control
set num_threads=1
save v(vin) v(en) v(xldo.enb) v(half_vin) v(vout) v(half_vout) v(clk) v(clk_buffered) v(vref) i(vmeter)
let unset = -999

* start from zero as VIN ramps up, since the power-down operating point can
* fail at slow_cold; steps of 5 ns at most for the 1 MHz window
tran 10n 41u 0 5n uic
let en_rise = unset
let en_fall = unset
let clk_rise = unset
let clk_fall = unset
let vout_clk = unset
meas tran en_rise  find v(en)  when v(xldo.enb)=v(half_vin) fall=1 td=1u
meas tran en_fall  find v(en)  when v(xldo.enb)=v(half_vin) rise=1 td=31u
meas tran clk_rise find v(clk) when v(clk_buffered)=v(half_vout) rise=1 td=15u
meas tran clk_fall find v(clk) when v(clk_buffered)=v(half_vout) fall=1 td=20u
meas tran vout_clk find v(vout) at=15u
if (en_rise eq unset) | (en_fall eq unset) | (clk_rise eq unset) | (clk_fall eq unset) | (vout_clk eq unset)
  echo "pins: a threshold measure failed"
  quit 1
end

* VREF's admittance from the 1 MHz parts of its voltage and current over
* three whole periods
let omega = 2 * pi * 1e6
let icos = i(vmeter) * cos(omega * time)
let isin = i(vmeter) * sin(omega * time)
let vcos = v(vref) * cos(omega * time)
let vsin = v(vref) * sin(omega * time)
let ic = unset
let is = unset
let vc = unset
let vs = unset
meas tran ic integ icos from=27u to=30u
meas tran is integ isin from=27u to=30u
meas tran vc integ vcos from=27u to=30u
meas tran vs integ vsin from=27u to=30u
if (ic eq unset) | (is eq unset) | (vc eq unset) | (vs eq unset)
  echo "pins: a VREF measure failed"
  quit 1
end
let vref_cap = 1e15 * (ic * vs - is * vc) / ((vc * vc + vs * vs) * omega)
let vref_conductance = 1e9 * (ic * vc + is * vs) / (vc * vc + vs * vs)

echo "en_rise_v = $&en_rise"
echo "en_fall_v = $&en_fall"
echo "clk_rise_v = $&clk_rise"
echo "clk_fall_v = $&clk_fall"
echo "clk_vout_v = $&vout_clk"
echo "vref_cap_ff = $&vref_cap"
echo "vref_conductance_ns = $&vref_conductance"
.endc

.end
