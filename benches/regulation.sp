* talvo regulation : output at settled loads of 0, 1, 2.5 and 5 mA

.include $ROOT/ip/talvo_ldo.spice
.include $ROOT/benches/drive.spice

* The loads are held in turn after a wake-up from power-down. A DC sweep
* needs an operating point with the power-good latch and the bias both
* bistable, which fails for some mismatch samples, and so does the power-down
* operating point at slow_cold, so the run starts from zero (uic) with VIN
* ramped up in 0.2 us.
vsupply vin_src 0 pwl(0 0 0.2u {vdd})
venable en_src  0 pwl(0 0 0.5u 0 0.51u {vdd})
* no sequencer here, so the rail without the clock, whose edges would cut
* the time step twice a microsecond
xrail   vin_src en_src vin en vref 0 talvo_rail

xldo  vin 0 vout en vref pg rst_n talvo_ldo
xcout vout 0 cap_cmim w=70u l=70u m=41
xpg   pg 0 cparasitic c=10f
xrst  rst_n 0 cparasitic c=10f

* Each load is held for 1.5 us after a 0.5 us edge. A load ramp read on the
* fly lags the static curve by about 9 mV at light load, where the loop's
* output impedance is inductive. The first hold runs to 8 us, because at
* slow_cold some mismatch samples still ramp up 5.5 us after the enable edge
* (all 30 were within 0.12 mV of their 10 us value at 7 us). The 1 mA hold
* is 2.5 us, because the amplifier's bias rises from its floor there and 17
* of 90 slow_cold samples still moved 0.30 to 0.36 mV in 0.5 us after 1.5 us.
iload vout 0 pwl(0 0 8u 0 8.5u 1m 11u 1m 11.5u 2.5m 13u 2.5m 13.5u 5m 15u 5m)

.control
set num_threads=1
save v(vout)
* A 10 ns step limit, with the clock's edges gone. Runs at 5, 10, 20, 50 and
* 100 ns gave the same four plateaus within 0.01 mV (slow_cold, 1.8 V,
* sample 5), and 10 ns takes 60% of the time of 5 ns. 20 ns stalled 2 of
* the 270 mismatch runs 2.4 and 2.8 us into the wake-up with "trouble with
* node vin", as the power-good bench does where its comparator flips.
* Earlier, with bgood's hold drawn as one 50 um device and before the
* 1 Tohm shunt, 15 and 20 ns each stalled one of 270 and 10 ns two.
tran 5n 15u 0 10n uic
let tlast = time[length(time) - 1]
if tlast < 14.99u
  echo "regulation: the transient stopped at $&tlast s"
  quit 1
end

* Each plateau is read over its last 0.5 us and must have stopped moving:
* the mean of the 0.5 us before that may differ by 0.3 mV at most. A failed
* measure keeps the value set here and stops the deck.
let unset = -999
foreach ends 8u 11u 13u 15u
  let settled = unset
  let earlier = unset
  let tend = $ends
  let tmid = tend - 0.5u
  let tstart = tend - 1u
  meas tran settled avg v(vout) from=$&tmid to=$&tend
  meas tran earlier avg v(vout) from=$&tstart to=$&tmid
  if (settled eq unset) | (earlier eq unset)
    echo "regulation: a plateau measure failed at $ends"
    quit 1
  end
  let drift = abs(settled - earlier)
  if drift > 0.3m
    echo "regulation: output still moving at $ends, $&drift V in 0.5 us"
    quit 1
  end
  echo "vout_v = $&settled"
end
.endc
.end
