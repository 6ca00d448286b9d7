talvo supply rejection

* ==============================================================================
* psr.sp : input-to-output rejection of the closed loop
* ==============================================================================

* ------------------------------------------------------------------------------
* Supply, enable and reference
* ------------------------------------------------------------------------------

* The rectified rail carries the AC ripple behind its 1 ohm and 200 pF, and
* the rejection is read at the macro's VIN pin.
vsupply vin_src 0 dc {vdd} ac 1
rsupply vin_src vin 1
csupply vin 0 200p
renable vin en 1k
vrefsrc vref_src 0 {vref}
rref    vref_src vref 10k

* ------------------------------------------------------------------------------
* Regulator
* ------------------------------------------------------------------------------

xbias vin 0 en enb bgood pbias nbias talvo_bias
xea   vin 0 en enb bgood vref fb gate vout pbias nbias clamp talvo_ea
xpass vin gate vout 0 fb pg_rise pg_fall clamp pbias talvo_pass

* talvo_pg lies outside the loop, and its bistable latch stops the operating
* point, so the taps carry its comparator's input capacitance instead
xpgr  pg_rise 0 cparasitic c=20f
xpgf  pg_fall 0 cparasitic c=20f

xcout vout 0 cap_cmim w=70u l=70u m=41
rload vout 0 1T

* ------------------------------------------------------------------------------
* Sweeps
* ------------------------------------------------------------------------------

* The operating point comes from ngspice's pseudo-transient homotopy at
* slow_cold, as in the stability bench, so each point is held for 3 us in a
* transient first and must not move. The fallback can also end with the bias
* or the loop off, so each point prints bgood as a share of the input and
* VOUT for the awake rows. The sweep solves its own point, so the pass
* device's gm after it must be within 1% of its value after the transient.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vin) v(vout) v(gate) v(bgood)
let unset = -999

foreach load 0ma 5ma
  if $load eq 5ma
    alter rload = 240
  end

  tran 10n 3u
  let last = length(v(vout)) - 1
  let drift = 1e3 * max(abs(v(vout)[last] - v(vout)[0]), abs(v(gate)[last] - v(gate)[0]))
  echo "op_drift_{$load}_mv = $&drift"
  if drift > 0.1
    echo "psr: the $load operating point moves by $&drift mV"
    quit 1
  end

  * the transient's first point is the operating point
  let share = v(bgood)[0] / v(vin)[0]
  let level = v(vout)[0]
  let gm = @n.xpass.xmp.nsg13_hv_pmos[gm]
  set bgood_$load = $&share
  set vout_$load = $&level
  set gm_point = $&gm
  echo "bgood_{$load}_share = $&share"
  echo "vout_{$load}_v = $&level"

  ac dec 20 100 10meg
  let moved = abs(@n.xpass.xmp.nsg13_hv_pmos[gm] / $gm_point - 1)
  if moved > 1e-2
    echo "psr: the $load sweep ran from another operating point"
    quit 1
  end
  wrdata psr_{$load}.txt v(vin) v(vout)
  let rejection = -db(v(vout) / v(vin))
  let follow = mag(v(vin) - v(gate)) / mag(v(vin))
  let r1k = unset
  let r100k = unset
  let r1m = unset
  let rworst = unset
  let vsg1m = unset
  meas ac r1k    find rejection at=1k
  meas ac r100k  find rejection at=100k
  meas ac r1m    find rejection at=1meg
  meas ac rworst min rejection
  meas ac vsg1m  find follow at=1meg
  if (r1k eq unset) | (r100k eq unset) | (r1m eq unset) | (rworst eq unset) | (vsg1m eq unset)
    echo "psr: a measure failed at $load"
    quit 1
  end
  let vsgpct = 100 * vsg1m
  set r1k_$load = $&r1k
  set r100k_$load = $&r100k
  set r1m_$load = $&r1m
  set rworst_$load = $&rworst
  set vsgpct_$load = $&vsgpct
end

* each figure at both loads, then the worse of the two for the rows
echo "psr_0ma_1khz_db = $r1k_0ma"
echo "psr_0ma_100khz_db = $r100k_0ma"
echo "psr_0ma_1mhz_db = $r1m_0ma"
echo "psr_0ma_worst_db = $rworst_0ma"
echo "vsg_ripple_0ma_1mhz_pct = $vsgpct_0ma"
echo "psr_5ma_1khz_db = $r1k_5ma"
echo "psr_5ma_100khz_db = $r100k_5ma"
echo "psr_5ma_1mhz_db = $r1m_5ma"
echo "psr_5ma_worst_db = $rworst_5ma"
echo "vsg_ripple_5ma_1mhz_pct = $vsgpct_5ma"
let r1k = min($r1k_0ma, $r1k_5ma)
let r100k = min($r100k_0ma, $r100k_5ma)
let r1m = min($r1m_0ma, $r1m_5ma)
let rworst = min($rworst_0ma, $rworst_5ma)
echo "psr_1khz_db = $&r1k"
echo "psr_100khz_db = $&r100k"
echo "psr_1mhz_db = $&r1m"
echo "psr_worst_db = $&rworst"
let share = min($bgood_0ma, $bgood_5ma)
let error = 1e3 * max(abs($vout_0ma - 1.2), abs($vout_5ma - 1.2))
echo "bgood_share = $&share"
echo "op_vout_error_mv = $&error"
.endc

.end
