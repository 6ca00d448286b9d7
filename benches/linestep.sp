* talvo linestep : 1.8 to 2.4 V input steps at 5 mA and four clock phases

.include $ROOT/ip/talvo_ldo.spice
.include $ROOT/benches/drive.spice
.include $ROOT/benches/sequencer.spice
.include sg13g2_stdcell.spice

* the input is stepped between the specification's levels at every corner
vsupply stim 0 pwl(0 0 0.2u 1.8
+ 20u 1.8    20.1u 2.4  23u 2.4    23.1u 1.8
+ 26.25u 1.8 26.35u 2.4 29.25u 2.4 29.35u 1.8
+ 32.5u 1.8  32.6u 2.4  35.5u 2.4  35.6u 1.8
+ 38.75u 1.8 38.85u 2.4 41.75u 2.4 41.85u 1.8)

* EN is a VIN-level input, so it follows the stepped input once raised
benable en_src 0 v = v(stim) * min(max((time - 1u) / 10n, 0), 1)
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
save v(vout) v(stim) v(ready) v(pg)
* start from zero as VIN ramps up, since the power-down operating point can
* fail at slow_cold
tran 5n 45u uic
wrdata steps.txt v(vout) v(stim) v(ready) v(pg)
.endc
.end
