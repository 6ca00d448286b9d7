talvo model record, keyed rail

* ==============================================================================
* keyed_rail.sp : the model on a 10% ASK rail at 5 mA
* ==============================================================================

.include @ROOT@/benches/drive.spice
.param vref=0.6
@MODEL@

* ------------------------------------------------------------------------------
* Keyed rail, enable and reference
* ------------------------------------------------------------------------------

vrail   vin_src 0 pwl(
@RAIL@
+ )
venable en_src  0 1.8
xdrive  vin_src en_src vin en vref clk 0 talvo_drive

* ------------------------------------------------------------------------------
* Regulator and load
* ------------------------------------------------------------------------------

* The model stands in for the macro, so the output's 300 pF is a plain
* capacitor rather than the kit's MIM.
nldo  vin 0 vout en vref gate gate talvo_model
cout  vout 0 300p
iload vout 0 dc 5m

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vin) v(vout)
tran @STEP@ @STOP@ 0 @STEP@
wrdata keyed_rail.txt v(vin) v(vout)
.endc

.end
