* talvo iq : input current with no load after wake-up

.include $ROOT/ip/talvo_ldo.spice
.include $ROOT/benches/drive.spice
.include $ROOT/benches/sequencer.spice
.include sg13g2_stdcell.spice

vsupply vin_src 0 pwl(0 0 0.2u {vdd})
venable en_src  0 pwl(0 0 1u 0 1.01u {vdd})
xdrive  vin_src en_src vin en vref clk 0 talvo_drive

xldo  vin 0 vout en vref pg rst_n talvo_ldo
xcout vout 0 cap_cmim w=70u l=70u m=41

xseq   clk rst_n pg ready vout 0 talvo_seq_harness
xready ready 0 cparasitic c=20f

.control
set num_threads=1
save i(vsupply)
* start from zero as VIN ramps up, since the power-down operating point can
* fail at slow_cold
tran 5n 20u uic
meas tran supply_a avg i(vsupply) from=17u to=20u
let iin_ua = -1e6 * supply_a
echo "iin_ua = $&iin_ua"
.endc
.end
