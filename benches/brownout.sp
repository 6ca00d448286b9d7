* talvo brownout : READY on a sustained input sag and on enable falling

.include $ROOT/ip/talvo_ldo.spice
.include $ROOT/benches/drive.spice
.include $ROOT/benches/sequencer.spice
.include sg13g2_stdcell.spice

* 6 us at 1.15 V drops the output below the falling threshold for several
* clocks. The sag starts at 16 us, since READY rises at 14.01 us at slow_cold,
* where the amplifier's floor current slows the soft start's first part.
vsupply stim 0 pwl(0 0 0.2u {vdd} 16u {vdd} 16.1u 1.15 22u 1.15 22.1u {vdd})

* EN is a VIN-level input, so it sags with the input
benable en_src 0 v = v(stim) * min(max((time - 1u) / 10n, 0), 1) * min(max((36.01u - time) / 10n, 0), 1)
xdrive  stim en_src vin en vref clk 0 talvo_drive

xldo  vin 0 vout en vref pg rst_n talvo_ldo
xcout vout 0 cap_cmim w=70u l=70u m=41
rload vout 0 240

xseq   clk rst_n pg ready vout 0 talvo_seq_harness
xready ready 0 cparasitic c=20f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vout) v(stim) v(en) v(ready)
* start from zero as VIN ramps up, since the power-down operating point can
* fail at slow_cold
tran 5n 38u uic
wrdata brownout.txt v(vout) v(stim) v(en) v(ready)
.endc
.end
