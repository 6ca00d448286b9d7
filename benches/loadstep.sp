* talvo loadstep : idle step to 5 mA, then 0.5 to 5 mA steps at four clock phases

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

* Load of 1 mA per volt of stim, none until the idle step, so that the sink
* never pulls the unpowered output below ground. The idle step from no load
* to 5 mA comes at 16 us, 3 us after READY at slow_cold, and is released to
* no load 2.6 us later, which leaves both 2.5 us windows whole. The 0.5 mA
* level then has 2.25 us to settle before the four steps at 0.5, 0.75, 0 and
* 0.25 us after a clock edge, each held 2.6 us at 5 mA and 2.65 us at 0.5 mA.
vstim stim 0 pwl(0 0
+ 16u 0      16.1u 5    18.6u 5    18.7u 0
+ 21.15u 0   21.25u 0.5
+ 23.5u 0.5  23.6u 5    26.1u 5    26.2u 0.5
+ 28.75u 0.5 28.85u 5   31.35u 5   31.45u 0.5
+ 34u 0.5    34.1u 5    36.6u 5    36.7u 0.5
+ 39.25u 0.5 39.35u 5   41.85u 5   41.95u 0.5)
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
tran 5n 44.5u uic
wrdata steps.txt v(vout) v(stim) v(ready) v(pg)
.endc
.end
