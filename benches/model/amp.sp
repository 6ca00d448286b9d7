talvo model fit, amplifier small-signal runs and output current limits

* ==============================================================================
* amp.sp : amplifier runs at 5 mA, current limits and rejection at 0 mA
* ==============================================================================

.include amp_circuit.sp

* The operating point from amp_op.sp as node guesses. Each ac analysis finds
* its own operating point, which from a cold start takes ngspice's transient
* fallback of about 17 s on the drawn core; from these it converges at once.
.include amp_nodeset.sp

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vin) v(vcc) v(vout) v(fb) v(vref) v(x) v(y) i(vt) i(vhold) v(xea.f1) v(xea.f2) v(xea.mirror) v(xea.ncasl) v(pbias) v(xea.sinkb)

op
let vgate = v(x)
let vout0 = v(vout)
let fb0 = v(fb)
let vref0 = v(vref)
echo "fit_gate_v = $&vgate"
echo "fit_vout_v = $&vout0"
echo "fit_fb_v = $&fb0"
echo "fit_vref_v = $&vref0"
set held = "$&vgate"
set output = "$&vout0"

* one injection per run: at the amplifier output, a current into it, at Cc's
* return and at VIN, the last swept again as the rejection at 5 mA
alter vt ac = 1
ac dec 10 1k 100meg
wrdata amp_vt.txt v(vin) v(vcc) v(fb) v(x) v(y) i(vt) i(vhold) v(xea.f1) v(xea.f2) v(xea.mirror) v(xea.ncasl) v(pbias) v(xea.sinkb)
alter vt ac = 0
alter it ac = 1
ac dec 10 1k 100meg
wrdata amp_it.txt v(vin) v(vcc) v(fb) v(x) v(y) i(vt) i(vhold) v(xea.f1) v(xea.f2) v(xea.mirror) v(xea.ncasl) v(pbias) v(xea.sinkb)
alter it ac = 0
alter vcc ac = 1
ac dec 10 1k 100meg
wrdata amp_vcc.txt v(vin) v(vcc) v(fb) v(x) v(y) i(vt) i(vhold) v(xea.f1) v(xea.f2) v(xea.mirror) v(xea.ncasl) v(pbias) v(xea.sinkb)
alter vcc ac = 0
alter vsupply ac = 1
ac dec 10 1k 100meg
wrdata amp_vin.txt v(vin) v(vcc) v(fb) v(x) v(y) i(vt) i(vhold) v(xea.f1) v(xea.f2) v(xea.mirror) v(xea.ncasl) v(pbias) v(xea.sinkb)
ac dec 20 100 10meg
wrdata psr_transistor_5ma.txt v(vin) v(vout)
alter vsupply ac = 0

* Gate held: a current into f2 splits between the cascode and the sink, a
* step of the held gate shows the node's own capacitance, and VIN shows the
* part of it that returns to VIN.
alter rhold = 1
alter vhold dc = $held
alter if2 ac = 1
ac dec 10 1k 100meg
wrdata amp_if2.txt v(vin) v(vcc) v(fb) v(x) v(y) i(vt) i(vhold) v(xea.f1) v(xea.f2) v(xea.mirror) v(xea.ncasl) v(pbias) v(xea.sinkb)
alter if2 ac = 0
alter vhold ac = 1
ac dec 10 1k 100meg
wrdata amp_gateh.txt v(vin) v(vcc) v(fb) v(x) v(y) i(vt) i(vhold) v(xea.f1) v(xea.f2) v(xea.mirror) v(xea.ncasl) v(pbias) v(xea.sinkb)
alter vhold ac = 0
alter vsupply ac = 1
ac dec 10 1k 100meg
wrdata amp_vinh.txt v(vin) v(vcc) v(fb) v(x) v(y) i(vt) i(vhold) v(xea.f1) v(xea.f2) v(xea.mirror) v(xea.ncasl) v(pbias) v(xea.sinkb)

* output held as well, so that the held gate takes only what VIN itself
* couples into the amplifier
alter rohold = 1m
alter vohold dc = $output
ac dec 10 1k 100meg
wrdata amp_vinq.txt v(vin) v(vcc) v(fb) v(x) v(y) i(vt) i(vhold) v(xea.f1) v(xea.f2) v(xea.mirror) v(xea.ncasl) v(pbias) v(xea.sinkb)
alter vsupply ac = 0
alter rohold = 1T

* output current over the reference with the gate held
dc vrefsrc 0.3 0.9 0.02
wrdata amp_slew.txt i(vhold)

* Adaptive bias. With the output held as well, fb stays at its level
* whatever the held gate passes, and the output current's swing over the
* reference at each held gate follows the tail that the replica sets there.
alter rohold = 1m
@LAW@
alter rohold = 1T

* no load: rejection, loop and pass gate at the light end of the load range
alter rhold = 1T
alter rload = 1T
op
let fb0 = v(fb)
let vgate = v(x)
echo "fit_fb_0ma_v = $&fb0"
echo "fit_gate_0ma_v = $&vgate"
alter vsupply ac = 1
ac dec 20 100 10meg
wrdata psr_transistor_0ma.txt v(vin) v(vout)
ac dec 10 1k 100meg
wrdata amp_vin_0ma.txt v(vin) v(vcc) v(fb) v(x) v(y) i(vt) i(vhold) v(xea.f1) v(xea.f2) v(xea.mirror) v(xea.ncasl) v(pbias) v(xea.sinkb)
alter vsupply ac = 0
alter vt ac = 1
ac dec 10 1k 100meg
wrdata amp_vt_0ma.txt v(vin) v(vcc) v(fb) v(x) v(y) i(vt) i(vhold) v(xea.f1) v(xea.f2) v(xea.mirror) v(xea.ncasl) v(pbias) v(xea.sinkb)
alter vt ac = 0
alter it ac = 1
ac dec 10 1k 100meg
wrdata amp_it_0ma.txt v(vin) v(vcc) v(fb) v(x) v(y) i(vt) i(vhold) v(xea.f1) v(xea.f2) v(xea.mirror) v(xea.ncasl) v(pbias) v(xea.sinkb)
.endc

.end
