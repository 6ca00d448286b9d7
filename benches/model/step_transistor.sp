talvo model check, transistor load step

* ==============================================================================
* step_transistor.sp : the regulator's first 0.5 to 5 mA load step
* ==============================================================================

.include @HEADER@
.include @NETLIST@
.include @ROOT@/ip/talvo_ldo.spice
.include @ROOT@/benches/drive.spice

vsupply vin_src 0 pwl(0 0 0.2u 1.8)
venable en_src  0 pwl(0 0 1u 0 1.01u 1.8)
xdrive  vin_src en_src vin en vref clk 0 talvo_drive

xldo  vin 0 vout en vref pg rst_n talvo_ldo
xcout vout 0 cap_cmim w=70u l=70u m=41
xpgl  pg 0 cparasitic c=20f
xrstl rst_n 0 cparasitic c=20f

* Load of 1 mA per volt of stim. It stays off until the output is up, since
* a sink from t = 0 would pull VOUT below ground before the wake, and the
* no-load plateau gives the quiescent current at the amplifier's floor.
vstim stim 0 pwl(0 0 10u 0 10.5u 0.5 20u 0.5 20.1u 5)
gload vout 0 stim 0 1m

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vout) v(stim) i(vsupply)
tran 5n 22.6u uic
wrdata step_transistor.txt v(vout) v(stim) i(vsupply)
.endc

.end
