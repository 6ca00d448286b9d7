* talvo short : output shorted to ground for 10 us at a 5 mA load

.include $ROOT/ip/talvo_ldo.spice
.include $ROOT/benches/drive.spice
.include $ROOT/benches/sequencer.spice
.include sg13g2_stdcell.spice

vsupply vin_src 0 pwl(0 0 0.2u {vdd})
venable en_src  0 pwl(0 0 1u 0 1.01u {vdd})
xdrive  vin_src en_src vin en vref clk 0 talvo_drive

* the output current is read through vprobe, between the pin and the load
xldo   vin 0 vpin en vref pg rst_n talvo_ldo
vprobe vpin vout 0
* output capacitor in 70 um squares of 7.35 pF, 41 for the specified 300 pF
.param cout_cells = 41
xcout  vout 0 cap_cmim w=70u l=70u m={cout_cells}

* 5 mA at 1.2 V. A resistor cannot pull the unpowered output below ground,
* where a current sink from t = 0 forward-biased its junctions at -0.6 V.
rload  vout 0 240

* The short is a 1200 um kit NMOS, driven to 3 V through 1 kohm with 10 ns
* edges, from 6 to 16 us. It holds the output under 0.2 V against the 100 mA
* or so of a pass device with no limit at 3.0 V, so that a broken limiter
* still reads as a current. A 400 um short left 0.44 V there. It comes once
* pg is high and before READY, which saves 10 us of run, since a sequencer
* that restarts without a reset shows either way.
vshort sdrive 0 pwl(0 0 6u 0 6.01u 3 16u 3 16.01u 0)
rshort sdrive sgate 1k
xshort vout sgate 0 0 sg13_hv_nmos w=1200u l=0.45u ng=120
+ as=220p ad=204p ps=1244u pd=1221u

* The sequencer wakes with ready = 1 and count = 8 whenever the output
* returns while rst_n is high, so a missing reset shows as an early READY.
xseq   clk rst_n pg ready vout 0 talvo_seq_powerup_harness
xready ready 0 cparasitic c=20f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vout) v(sdrive) v(clk) v(pg) v(ready) i(vprobe)
* start from zero as VIN ramps up, since the power-down operating point can
* fail at slow_cold
tran 5n 27u uic
wrdata short.txt v(vout) v(sdrive) v(clk) v(pg) v(ready) i(vprobe)
.endc
.end
