talvo model record, supply rejection sweep

* ==============================================================================
* psr_sweep.sp : the model's input-to-output rejection at 0 and 5 mA
* ==============================================================================

@MODEL@

* ------------------------------------------------------------------------------
* Supply, enable and reference
* ------------------------------------------------------------------------------

vsupply vin_src 0 dc 1.8 ac 1
rsupply vin_src vin 1
csupply vin 0 200p
renable vin en 1k
vrefsrc vref_src 0 0.6
rref    vref_src vref 10k

* ------------------------------------------------------------------------------
* Regulator and load
* ------------------------------------------------------------------------------

* The model stands in for the macro, so the output's 300 pF is a plain
* capacitor rather than the kit's MIM.
nldo  vin 0 vout en vref gate gate talvo_model
cout  vout 0 300p
rload vout 0 1T

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vin) v(vout)
ac dec 20 100 10meg
wrdata psr_0ma.txt v(vin) v(vout)
alter rload = 240
ac dec 20 100 10meg
wrdata psr_5ma.txt v(vin) v(vout)
.endc

.end
