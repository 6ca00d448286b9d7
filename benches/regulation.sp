* talvo regulation : output over a 0 to 5 mA load sweep

.include $ROOT/ip/talvo_ldo.spice
.include $ROOT/benches/drive.spice

* The sweep is a slow load ramp after a wake-up from power-down. A DC sweep
* needs an operating point with the power-good latch and the bias both
* bistable, which fails for some mismatch samples, and so does the power-down
* operating point at slow_cold, so the run starts from zero (uic) with VIN
* ramped up in 0.2 us.
vsupply vin_src 0 pwl(0 0 0.2u {vdd})
venable en_src  0 pwl(0 0 0.5u 0 0.51u {vdd})
xdrive  vin_src en_src vin en vref clk 0 talvo_drive

xldo  vin 0 vout en vref pg rst_n talvo_ldo
xcout vout 0 cap_cmim w=70u l=70u m=41
xpg   pg 0 cparasitic c=10f
xrst  rst_n 0 cparasitic c=10f

* 0 to 5 mA over 8 us, slow enough that the output follows its DC curve
iload vout 0 pwl(0 0 7u 0 15u 5m 16u 5m)

.control
set num_threads=1
save v(vout)
tran 10n 16u uic
meas tran vout_low  min v(vout) from=6.5u to=16u
meas tran vout_high max v(vout) from=6.5u to=16u
echo "vout_v = $&vout_low"
echo "vout_v = $&vout_high"
.endc
.end
