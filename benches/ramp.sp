* talvo ramp : slow input ramp with enable tied to the input

.include $ROOT/ip/talvo_ldo.spice
.include $ROOT/benches/drive.spice
.include $ROOT/benches/sequencer.spice
.include sg13g2_stdcell.spice

vsupply vin_src 0 pwl(0 0 20u {vdd})
xdrive  vin_src vin_src vin en vref clk 0 talvo_drive

xldo  vin 0 vout en vref pg rst_n talvo_ldo
xcout vout 0 cap_cmim w=70u l=70u m=41

xseq   clk rst_n pg ready vout 0 talvo_seq_powerup_harness
xready ready 0 cparasitic c=20f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vout) v(pg) v(ready)
* start from zero, as the input does
tran 5n 34u uic
wrdata ramp.txt v(vout) v(pg) v(ready)
.endc
.end
