talvo model check, model loop gain

* ==============================================================================
* loop_model.sp : the model's loop broken at the pass gate
* ==============================================================================

.include @HEADER@
@MODEL@

vsupply vin_src 0 1.8
rsupply vin_src vin 1
csupply vin 0 200p
renable vin en 1k
vrefsrc vref_src 0 0.6
rref    vref_src vref 10k

* double injection between the amplifier output x and the pass gate y
nldo  vin 0 vout en vref x y talvo_model
vt y x dc 0 ac 0
it 0 x dc 0 ac 0

xcout vout 0 cap_cmim w=70u l=70u m=41
rload vout 0 1T

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
alter @vt[acmag] = 1
ac dec 40 10 1G
wrdata loop_0ma_v.txt v(x) v(y)
alter @vt[acmag] = 0
alter @it[acmag] = 1
ac dec 40 10 1G
wrdata loop_0ma_i.txt i(vt)
alter rload = 240
alter @it[acmag] = 0
alter @vt[acmag] = 1
ac dec 40 10 1G
wrdata loop_5ma_v.txt v(x) v(y)
alter @vt[acmag] = 0
alter @it[acmag] = 1
ac dec 40 10 1G
wrdata loop_5ma_i.txt i(vt)
.endc

.end
