* talvo powerdown : input current with enable low

.include $ROOT/ip/talvo_ldo.spice
.include $ROOT/benches/drive.spice

vsupply vin_src 0 pwl(0 0 0.2u {vdd})
xdrive  vin_src 0 vin en vref clk 0 talvo_drive

xldo  vin 0 vout en vref pg rst_n talvo_ldo
xcout vout 0 cap_cmim w=70u l=70u m=41
xpg   pg 0 cparasitic c=10f
xrst  rst_n 0 cparasitic c=10f

* from a transient, because a failed operating point would pass unseen
.control
set num_threads=1
save i(vsupply) v(vin) v(xldo.enb)
* start from zero as VIN ramps up, since the power-down operating point can
* fail at slow_cold
tran 10n 10u uic
meas tran supply_a avg i(vsupply) from=8u to=10u
meas tran enb_v find v(xldo.enb) at=10u
meas tran vin_v find v(vin) at=10u
let iin_ua = -1e6 * supply_a
let enb_ratio = enb_v / vin_v
echo "iin_ua = $&iin_ua"
echo "enb_ratio = $&enb_ratio"
.endc
.end
