* talvo wake : enable edge to regulated output and READY

.include $ROOT/ip/talvo_ldo.spice
.include $ROOT/benches/drive.spice
.include $ROOT/benches/sequencer.spice
.include sg13g2_stdcell.spice

vsupply vin_src 0 pwl(0 0 0.2u {vdd})
venable en_src  0 pwl(0 0 1u 0 1.01u {vdd})
xdrive  vin_src en_src vin en vref clk 0 talvo_drive

xldo  vin 0 vout en vref pg rst_n talvo_ldo
* output capacitor in 70 um squares of 7.35 pF, 41 for the specified 300 pF
.param cout_cells = 41
xcout vout 0 cap_cmim w=70u l=70u m={cout_cells}
rload vout 0 {rload}

xseq   clk rst_n pg ready vout 0 talvo_seq_harness
xready ready 0 cparasitic c=20f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vout) v(en) v(ready) i(vsupply)
* start from zero as VIN ramps up, since the power-down operating point can
* fail at slow_cold
tran 5n 20u uic
wrdata wake.txt v(vout) v(en) v(ready) i(vsupply)
.endc
.end
