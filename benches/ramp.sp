* talvo ramp : slow input ramp with enable tied to the input

.include $ROOT/ip/talvo_ldo.spice
.include $ROOT/benches/drive.spice
.include $ROOT/benches/sequencer.spice
.include sg13g2_stdcell.spice

vsupply vin_src 0 pwl(0 0 20u {vdd})
xdrive  vin_src vin_src vin en vref clk 0 talvo_drive

xldo  vin 0 vout en vref pg rst_n talvo_ldo
xcout vout 0 cap_cmim w=70u l=70u m=41

* The arm latch has no state at zero input, so a bench kick sets it while
* the input passes 0.25 to 0.5 V, where its gates first hold a level. The ramp
* then runs on from a set latch, as a latch that powered up set would.
.param kick_on  = {0.25 / vdd * 20u}
.param kick_off = {0.5 / vdd * 20u}
ikick 0 xldo.xpg.q pwl(0 0 {kick_on} 0 {kick_on + 10n} 2u {kick_off} 2u {kick_off + 10n} 0)

xseq   clk rst_n pg ready vout 0 talvo_seq_powerup_harness
xready ready 0 cparasitic c=20f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vout) v(pg) v(ready) v(vin) v(xldo.bgood) v(vin_src) v(xldo.xpg.q) v(xldo.xpg.qb)
* start from zero, as the input does
tran 5n 34u uic
wrdata ramp.txt v(vout) v(pg) v(ready) v(vin) v(xldo.bgood)

* latch state as the kick ends
let unset = -999
let forced = unset
let state = v(xldo.xpg.q) - v(xldo.xpg.qb)
meas tran forced find state when v(vin_src)=0.5 rise=1
if forced eq unset
  echo "ramp: the latch state was not measured"
  quit 1
end
echo "latch_forced_v = $&forced"
.endc
.end
