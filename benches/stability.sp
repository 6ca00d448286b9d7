talvo loop stability

* ==============================================================================
* stability.sp : regulation loop broken at the pass gate
* ==============================================================================

* ------------------------------------------------------------------------------
* Supply, enable and reference
* ------------------------------------------------------------------------------

vsupply vin_src 0 {vdd}
rsupply vin_src vin 1
csupply vin 0 200p
renable vin en 1k
vrefsrc vref_src 0 {vref}
rref    vref_src vref 10k

* ------------------------------------------------------------------------------
* Regulator, opened at the pass gate
* ------------------------------------------------------------------------------

xbias vin 0 en enb bgood pbias nbias talvo_bias
xea   vin 0 en enb bgood vref fb x vout pbias nbias clamp talvo_ea
xpass vin y vout 0 fb pg_rise pg_fall clamp pbias talvo_pass

* talvo_pg lies outside the loop, and its bistable latch stops the operating
* point, so the taps carry its comparator's input capacitance instead
xpgr  pg_rise 0 cparasitic c=20f
xpgf  pg_fall 0 cparasitic c=20f

* Double injection: x is the amplifier's output, y the pass device's gate.
vt y x dc 0 ac 1
it 0 x dc 0 ac 0

* output capacitor in 70 um squares of cap_cmim, 7.35 pF each: 41 for the
* specified 300 pF, 27 for 200 pF and 136 for 1 nF
.param cout_cells = 41
xcout vout 0 cap_cmim w=70u l=70u m={cout_cells}
rload vout 0 1T

* ------------------------------------------------------------------------------
* Operating points and loop sweeps
* ------------------------------------------------------------------------------

* Each load gets a voltage run (vt) and a current run (it). The margins are
* computed from the four files by the post-processing step.
*
* At slow_cold, gmin and source stepping both fail on this loop (the rppd
* divider's nodes go singular on the way), and ngspice finds the point by its
* pseudo-transient homotopy, which ends in an ordinary Newton solution of the
* DC equations. Nodesets and iteration options were tried and do not change
* that. A transient of 3 us is therefore run from each point, and a point
* from which VOUT or the gate moves by more than 0.1 mV stops the deck. On
* the first circuit at slow_cold the points equalled the settled loads of
* the regulation bench within 0.01 mV.
*
* The fallback can also end in a point where the bias or the loop is off,
* so each point prints bgood as a share of the input and VOUT, which rows
* hold to an awake regulator. Every ac analysis solves its own operating
* point, so the pass device's gm is read again after each sweep and must be
* within 1% of the printed point's.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save all @n.xpass.xmp.nsg13_hv_pmos[gm] @n.xpass.xmp.nsg13_hv_pmos[cgg]

* no load
op
let gm0 = @n.xpass.xmp.nsg13_hv_pmos[gm] * 1e3
let cg0 = @n.xpass.xmp.nsg13_hv_pmos[cgg] * 1e12
let vo0 = v(vout)
let vg0 = v(vin) - v(x)
let iin0 = -i(vsupply) * 1e6
let bg0 = v(bgood) / v(vin)
set gm_0ma = "$&gm0"
set bgood_0ma = "$&bg0"
set vout_0ma = "$&vo0"
echo "pass_gm_ms = $&gm0"
echo "bgood_0ma_share = $&bg0"
echo "pass_cgate_pf = $&cg0"
echo "pass_vsg_0ma_v = $&vg0"
echo "vout_0ma_v = $&vo0"
echo "iin_0ma_ua = $&iin0"
tran 10n 3u
let last = length(v(vout)) - 1
let drift = 1e3 * max(abs(v(vout)[last] - v(vout)[0]), abs(v(x)[last] - v(x)[0]))
echo "op_drift_0ma_mv = $&drift"
if drift > 0.1
  echo "stability: the 0ma operating point is not settled"
  quit 1
end
alter @vt[acmag] = 1
alter @it[acmag] = 0
ac dec 40 10 1G
wrdata loop_0ma_v.txt v(x) v(y)
alter @vt[acmag] = 0
alter @it[acmag] = 1
ac dec 40 10 1G
wrdata loop_0ma_i.txt i(vt)
let moved = abs(@n.xpass.xmp.nsg13_hv_pmos[gm] * 1e3 / $gm_0ma - 1)
if moved > 1e-2
  echo "stability: the 0ma sweep ran from another operating point"
  quit 1
end

* 5 mA
alter rload = 240
op
let vo5 = v(vout)
let vg5 = v(vin) - v(x)
let gm5 = @n.xpass.xmp.nsg13_hv_pmos[gm] * 1e3
let bg5 = v(bgood) / v(vin)
set gm_5ma = "$&gm5"
set bgood_5ma = "$&bg5"
set vout_5ma = "$&vo5"
echo "pass_vsg_5ma_v = $&vg5"
echo "bgood_5ma_share = $&bg5"
echo "vout_5ma_v = $&vo5"
tran 10n 3u
let last = length(v(vout)) - 1
let drift = 1e3 * max(abs(v(vout)[last] - v(vout)[0]), abs(v(x)[last] - v(x)[0]))
echo "op_drift_5ma_mv = $&drift"
if drift > 0.1
  echo "stability: the 5ma operating point is not settled"
  quit 1
end
alter @vt[acmag] = 1
alter @it[acmag] = 0
ac dec 40 10 1G
wrdata loop_5ma_v.txt v(x) v(y)
alter @vt[acmag] = 0
alter @it[acmag] = 1
ac dec 40 10 1G
wrdata loop_5ma_i.txt i(vt)
let moved = abs(@n.xpass.xmp.nsg13_hv_pmos[gm] * 1e3 / $gm_5ma - 1)
if moved > 1e-2
  echo "stability: the 5ma sweep ran from another operating point"
  quit 1
end

* the worse of the two loads, for the awake rows
let share = min($bgood_0ma, $bgood_5ma)
let error = 1e3 * max(abs($vout_0ma - 1.2), abs($vout_5ma - 1.2))
echo "bgood_share = $&share"
echo "op_vout_error_mv = $&error"

.endc

.end
