talvo model check, model supply rejection

* ==============================================================================
* psr_model.sp : the model's input-to-output rejection
* ==============================================================================

.include @HEADER@
@MODEL@

vsupply vin_src 0 dc 1.8 ac 1
rsupply vin_src vin 1
csupply vin 0 200p
renable vin en 1k
vrefsrc vref_src 0 0.6
rref    vref_src vref 10k

nldo  vin 0 vout en vref gate gate talvo_model
xcout vout 0 cap_cmim w=70u l=70u m=41
rload vout 0 1T

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vin) v(vout)
ac dec 20 100 10meg
wrdata psr_model_0ma.txt v(vin) v(vout)
alter rload = 240
ac dec 20 100 10meg
wrdata psr_model_5ma.txt v(vin) v(vout)
.endc

.end
