talvo model fit, pass device sweep

* ==============================================================================
* pass.sp : pass-device current over VSG and VSD
* ==============================================================================

.include @HEADER@
.include @NETLIST@

vsupply vin  0 1.8
vgate   gate 0 dc 1.3
vdrain  vout 0 dc 1.2
* pbias at VIN holds the limit's reference branch off, so the supply current
* is the pass device's and the divider's alone. The limit then rests on its
* sense resistor, above the fitted range.
xpass vin gate vout 0 fb pg_rise pg_fall clamp vin talvo_pass

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save i(vsupply) i(vdrain) v(fb)
@SWEEPS@
.endc

.end
