talvo model fit, model gate held at 5 mA

* ==============================================================================
* held_model.sp : the model's current into its held gate, stepped by 1 V ac
* ==============================================================================

.include @HEADER@
@MODEL@

vsupply vin_src 0 1.8
rsupply vin_src vin 1
csupply vin 0 200p
renable vin en 1k
vrefsrc vref_src 0 0.6
rref    vref_src vref 10k

nldo  vin 0 vout en vref x y talvo_model
vt    y x dc 0
rhold x hold 1
vhold hold 0 dc @HELD@ ac 1

xcout vout 0 cap_cmim w=70u l=70u m=41
rload vout 0 240

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac dec 10 1k 100meg
wrdata held_model.txt v(x) i(vt) i(vhold)
.endc

.end
