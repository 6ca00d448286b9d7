* talvo loadstep : 0.5 to 5 mA steps at four clock phases, then a release to no load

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

* load of 1 mA per volt of stim; steps 0, 0.25, 0.5 and 0.75 us after a clock
* edge, then a fifth step that releases to no load. The steps start at 15 us,
* 2 us after READY at slow_cold, and the fifth starts as the fourth release's
* 2.5 us window ends and holds 5 mA for 2.6 us, which leaves its settling
* window whole. The run is then no longer than with four steps from 20 us.
vstim stim 0 pwl(0 0.5
+ 15u 0.5    15.1u 5    18u 5    18.1u 0.5
+ 21.25u 0.5 21.35u 5   24.25u 5 24.35u 0.5
+ 27.5u 0.5  27.6u 5    30.5u 5  30.6u 0.5
+ 33.75u 0.5 33.85u 5   36.75u 5 36.85u 0.5
+ 39.4u 0.5  39.5u 5    42u 5    42.1u 0)
gload vout 0 stim 0 1m

xseq   clk rst_n pg ready vout 0 talvo_seq_harness
xready ready 0 cparasitic c=20f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vout) v(stim) v(ready) v(pg)
* start from zero as VIN ramps up, since the power-down operating point can
* fail at slow_cold
tran 5n 44.6u uic
wrdata steps.txt v(vout) v(stim) v(ready) v(pg)
.endc
.end
