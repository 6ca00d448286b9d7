talvo power-good thresholds and delay

* ==============================================================================
* pgthresh.sp : power-good thresholds, delay and held-low outputs
* ==============================================================================

.param enable=1
.param v1=1.00 t2=20u t3=145u v2=1.25 t4=155u t5=280u v3=1.00 tend=290u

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
vout voutsrc 0 pwl(0 0 8u 0 10u {v1} {t2} {v1} {t3} {v2} {t4} {v2} {t5} {v3} {tend} {v3})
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

* 30 ns step limit. With the drawn bias 4 of 90 runs stalled at the rising
* trip with 100 ns, and with the clamp tap, the current limit and the
* collapse detector added one (typical, sample 6) stalled at 50 ns. With the
* adaptive amplifier and the mended canary one (fast_hot, sample 4) stalled
* at 40 ns, 88.9 us into the sweep.
tran 20n 290u 0 30n
let t_rise = -1
let t_fall = -1
let rst_end = -1
meas tran t_rise when v(pgh)=0 rise=1 from=10u
meas tran t_fall when v(pgh)=0 fall=1 from=10u
meas tran rst_end find v(rsh) at=289u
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
alterparam v1=$&vlo
alterparam v2=$&vhi
alterparam v3=$&vhi
alterparam t2=20u
alterparam t3=20.002u
alterparam t4=24u
alterparam t5=24.001u
alterparam tend=25u
reset
tran 1n 25u 0 20n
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

alterparam enable=0
alterparam v1=0.3
alterparam t2=12u
alterparam t3=30u
alterparam v2=1.25
alterparam t4=32u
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
