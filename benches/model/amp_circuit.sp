* ==============================================================================
* amp_circuit.sp : amplifier and pass device for the fit, loop closed
* ==============================================================================

.include @HEADER@
.include @NETLIST@

* ------------------------------------------------------------------------------
* Supply, enable and reference
* ------------------------------------------------------------------------------

vsupply vin_src 0 dc 1.8 ac 0
rsupply vin_src vin 1
csupply vin 0 200p
renable vin en 1k
vrefsrc vref_src 0 0.6
rref    vref_src vref 10k

* ------------------------------------------------------------------------------
* Amplifier, pass device and output
* ------------------------------------------------------------------------------

* Cc returns to VOUT through vcc, which injects at the amplifier's vout port
* while leaving the loop closed
xbias vin 0 en enb bgood pbias nbias talvo_bias
xea   vin 0 en enb bgood vref fb x vcc pbias nbias clamp talvo_ea
vcc   vcc vout dc 0 ac 0
vt    y x dc 0 ac 0
it    0 x dc 0 ac 0
xpass vin y vout 0 fb pg_rise pg_fall clamp pbias talvo_pass
xpgr  pg_rise 0 cparasitic c=20f
xpgf  pg_fall 0 cparasitic c=20f
xcout vout 0 cap_cmim w=70u l=70u m=41
rload vout 0 240

* current probe into the output-side folding node
if2   0 xea.f2 dc 0 ac 0

* hold the gate and the output at their operating points, open until then
rhold x hold 1T
vhold hold 0 dc 0
rohold vout ohold 1T
vohold ohold 0 dc 0
