talvo model check, model load step

* ==============================================================================
* step_model.sp : the model's first 0.5 to 5 mA load step
* ==============================================================================

.include @HEADER@
.include @ROOT@/benches/drive.spice
@MODEL@

vsupply vin_src 0 1.8
venable en_src  0 1.8
xdrive  vin_src en_src vin en vref clk 0 talvo_drive

nldo  vin 0 vout en vref gate gate talvo_model
xcout vout 0 cap_cmim w=70u l=70u m=41

* the transistor deck's load
vstim stim 0 pwl(0 0 10u 0 10.5u 0.5 20u 0.5 20.1u 5)
gload vout 0 stim 0 1m

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vout) v(stim)
tran 5n 22.6u
wrdata step_model.txt v(vout) v(stim)
.endc

.end
