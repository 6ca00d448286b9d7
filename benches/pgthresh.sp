talvo power-good thresholds and delay

* ==============================================================================
* pgthresh.sp : power-good thresholds, delay and held-low outputs
* ==============================================================================

.param enable=1
* The sweep runs at 2 mV/us through 1.11 to 1.17 V upward and 1.13 to
* 1.07 V downward, which hold the rising and falling windows of the
* specification with 20 mV to spare, and at 55 mV/us or more elsewhere.
.param v1=1.00 t2=20u ra=22u va=1.11 rb=52u vb=1.17 t3=54u v2=1.25 t4=64u
.param fa=66u vc=1.13 fb=96u vd=1.07 t5=97u v3=1.00 tend=107u

* ------------------------------------------------------------------------------
* Supplies and sources
* ------------------------------------------------------------------------------

* VIN ramps from zero, so bgood resets the arm latch as it would at power-up
vvdd vsup 0 pwl(0 0 5u {vdd})
rvin vsup vin 1
* rectifier storage capacitance on the rail
cvin vin 0 200p
een  ensrc 0 vin 0 {enable}
ren  ensrc en 1k

vref vrefsrc 0 {vref}
rref vrefsrc vref 10k

* VOUT waits for VIN, then follows the run's profile
vout voutsrc 0 pwl(0 0 8u 0 10u {v1} {t2} {v1} {ra} {va} {rb} {vb} {t3} {v2}
+ {t4} {v2} {fa} {vc} {fb} {vd} {t5} {v3} {tend} {v3})
rout voutsrc vout 10

* ------------------------------------------------------------------------------
* Blocks
* ------------------------------------------------------------------------------

xbias vin 0 en enb bgood pbias nbias talvo_bias
xpass vin vin vout 0 fb pg_rise pg_fall clamp pbias talvo_pass
xpg   vin 0 vout en enb bgood vref pg_rise pg_fall pbias pg rst_n talvo_pg

* next-stage inputs
cpg  pg    0 10f
crst rst_n 0 10f

* pg against half of VOUT
bpgh pgh 0 v = v(pg) - 0.5*v(vout)
brsh rsh 0 v = v(rst_n) - 0.5*v(vout)

.control
set num_threads=1
save vout pg rst_n pgh rsh

* ------------------------------------------------------------------------------
* Slow sweep, 1.00 to 1.25 to 1.00 V
* ------------------------------------------------------------------------------

* 10 ns step limit. The sweep used to run 1.00 to 1.25 to 1.00 V at
* 2 mV/us over 290 us, and some runs stalled with timestep too small at
* node vin where VOUT passes a threshold and the comparator flips: 4 of 90
* with a 100 ns limit, one each at 50, 40 and 30 ns (typical sample 6,
* fast_hot samples 4 and 21). A 100 pA current tolerance, the trapezoidal
* method or a 1e-3 Newton tolerance each ran one through and stalled others
* (1 of 30, 4 of 52, 2 of 52), and a larger iteration limit ran none. The
* whole-circuit benches, which pass the same flip at 5 ns, have not stalled
* there, so the sweep is slow only through the windows and takes 10 ns
* steps over 107 us instead of 290.
tran 20n 107u 0 10n
let t_rise = -1
let t_fall = -1
let rst_end = -1
meas tran t_rise when v(pgh)=0 rise=1 from=10u
meas tran t_fall when v(pgh)=0 fall=1 from=10u
meas tran rst_end find v(rsh) at=106u
if t_rise lt 0 or t_fall lt 0 or rst_end eq -1
  echo "error: pg did not cross half of VOUT on the sweep"
  quit 1
end
meas tran rise_v find v(vout) at=$&t_rise
meas tran fall_v find v(vout) at=$&t_fall
* rst_n must stay armed after pg falls
let rst_n_armed = rst_end gt 0
echo "rst_n_armed = $&rst_n_armed"

* ------------------------------------------------------------------------------
* Step with 5 mV of overdrive at VOUT
* ------------------------------------------------------------------------------

let vlo = rise_v - 0.020
let vhi = rise_v + 0.005
* a 2 ns edge from vlo to vhi centred on 20.001 us, the sweep's other
* corners on it or after it
let vqa = vlo + 0.25 * (vhi - vlo)
let vqb = vlo + 0.75 * (vhi - vlo)
alterparam v1=$&vlo
alterparam t2=20u
alterparam ra=20.0005u
alterparam va=$&vqa
alterparam rb=20.0015u
alterparam vb=$&vqb
alterparam t3=20.002u
alterparam v2=$&vhi
alterparam t4=24u
alterparam fa=24.0002u
alterparam vc=$&vhi
alterparam fb=24.0004u
alterparam vd=$&vhi
alterparam t5=24.001u
alterparam v3=$&vhi
alterparam tend=25u
reset
* 5 ns, as in the whole-circuit benches: with 20 ns this run stalled where
* pg rises (fast_hot, sample 21, once its sweep ran through at 10 ns)
tran 1n 25u 0 5n
let t_pg = -1
meas tran t_pg when v(pgh)=0 rise=1 from=15u
if t_pg lt 20.001e-6
  echo "error: pg did not rise after the step"
  quit 1
end
let delay_us = (t_pg - 20.001e-6) * 1e6
echo "delay_us = $&delay_us"

* ------------------------------------------------------------------------------
* EN low, VOUT from 0.3 V to 1.25 V
* ------------------------------------------------------------------------------

* 0.3 V to 1.25 V over 12 to 30 us, then to 1.2 V over 32 to 34 us, the
* sweep's other corners on those lines
alterparam enable=0
alterparam v1=0.3
alterparam t2=12u
alterparam ra=18u
alterparam va=0.616667
alterparam rb=24u
alterparam vb=0.933333
alterparam t3=30u
alterparam v2=1.25
alterparam t4=32u
alterparam fa=32.5u
alterparam vc=1.2375
alterparam fb=33u
alterparam vd=1.225
alterparam t5=34u
alterparam v3=1.2
alterparam tend=40u
reset
tran 20n 40u 0 100n
let pg_off_v = -1
let rst_n_off_v = -1
meas tran pg_off_v max v(pg) from=10u
meas tran rst_n_off_v max v(rst_n) from=10u
if pg_off_v eq -1 or rst_n_off_v eq -1
  echo "error: held-low check did not measure"
  quit 1
end
quit 0
.endc

.end
