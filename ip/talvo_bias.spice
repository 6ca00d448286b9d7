* ==============================================================================
* talvo_bias.spice : beta-multiplier reference, start-up and bias outputs
* ==============================================================================

.subckt talvo_bias vin gnd en enb bgood pbias nbias

* ------------------------------------------------------------------------------
* Enable inverter
* ------------------------------------------------------------------------------

* enb fans out to the switches of all three blocks
xmei  enb   en     gnd gnd sg13_hv_nmos w=1u   l=0.45u as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
xmep  enb   en     vin vin sg13_hv_pmos w=2u   l=0.4u  as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u

* The PMOS pull-ups take EN back from enb at full VIN level. Driven from the
* pin, they half open once VIN steps above a held EN by more than a PMOS
* threshold (0.56 V at fast_hot) and starve the bias.
xmri  enr   enb    gnd gnd sg13_hv_nmos w=1u   l=0.45u as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
xmrp  enr   enb    vin vin sg13_hv_pmos w=2u   l=0.4u  as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u

* ------------------------------------------------------------------------------
* Beta multiplier
* ------------------------------------------------------------------------------

* P mirror from single P units, so pbias is exactly the users' P-unit gate.
* The diode sits on the degenerated branch, where the stack is one VSG plus
* about 0.4 V, which leaves room at 1.8 V and -40 C.
xm3   pbias  pbias  vin    vin sg13_hv_pmos w=4u   l=2u    as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u
xm4   ncas   pbias  vin    vin sg13_hv_pmos w=4u   l=2u    as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u

* 33 kohm at 5 uA lifts ncas 0.17 V above the N-unit diode. Every resistor
* here is a chain of the same 12.8 um segment, drawn as one array.
xrc1   ncas   rc1    gnd    rppd w=0.5u l=12.8u b=0
xrc2   rc1    rc2    gnd    rppd w=0.5u l=12.8u b=0
xrc3   rc2    rc3    gnd    rppd w=0.5u l=12.8u b=0
xrc4   rc3    rc4    gnd    rppd w=0.5u l=12.8u b=0
xrc5   rc4    nbias  gnd    rppd w=0.5u l=12.8u b=0

* N-unit diode sets nbias; the degenerated side is four N units (K = 4)
xm1   nbias  nbias  gnd    gnd sg13_hv_nmos w=2u   l=2u    as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u
xm2a  kdrain nbias  src    gnd sg13_hv_nmos w=2u   l=2u    as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u
xm2b  kdrain nbias  src    gnd sg13_hv_nmos w=2u   l=2u    as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u
xm2c  kdrain nbias  src    gnd sg13_hv_nmos w=2u   l=2u    as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u
xm2d  kdrain nbias  src    gnd sg13_hv_nmos w=2u   l=2u    as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u

* The cascode holds the K devices' drains near 0.3 V. Their drains sat on
* pbias before, which follows VIN, and the reference then rose 6% from 1.8 to
* 3.0 V at fast_hot. With 60 kohm of Rc and one 8 um cascode, xm2k and xm4
* were both in triode at 1.6 V at ss, 85 C, bcs, where the reference had
* only 0.89 of its value at 1.8 V. Four 8 um devices drop xm2k's VGS about as
* much as the shorter Rc drops ncas, so kdrain and the reference stay within
* 0.6% of where they were and the core settles 0.08 V lower there.
xm2k1 pbias  ncas   kdrain gnd sg13_hv_nmos w=8u   l=2u    as=2.72p  ad=2.72p  ps=16.68u pd=16.68u
xm2k2 pbias  ncas   kdrain gnd sg13_hv_nmos w=8u   l=2u    as=2.72p  ad=2.72p  ps=16.68u pd=16.68u
xm2k3 pbias  ncas   kdrain gnd sg13_hv_nmos w=8u   l=2u    as=2.72p  ad=2.72p  ps=16.68u pd=16.68u
xm2k4 pbias  ncas   kdrain gnd sg13_hv_nmos w=8u   l=2u    as=2.72p  ad=2.72p  ps=16.68u pd=16.68u

* 26.9 kohm sets 5.0 uA at typical
xrs1   src    rs1    gnd    rppd w=0.5u l=12.8u b=0
xrs2   rs1    rs2    gnd    rppd w=0.5u l=12.8u b=0
xrs3   rs2    rs3    gnd    rppd w=0.5u l=12.8u b=0
xrs4   rs3    gnd    gnd    rppd w=0.5u l=12.8u b=0

* ------------------------------------------------------------------------------
* Start-up
* ------------------------------------------------------------------------------

* sense sits at vin while the core is off. xmsu then draws current from the
* pbias diode, which the P mirror hands on to xm1. Once xm1 carries more than
* the pull-up's 1 uA, its copy xmsn pulls sense to gnd and xmsu is off.
* enb clamps sense low in power-down. A 0.3/40 um pull-up lost to leakage
* below 0.65 V of input at fast_hot, and bgood read high there.
xmsu  pbias  sense  gnd    gnd sg13_hv_nmos w=0.5u l=3.3u  as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
xmsn  sense  nbias  gnd    gnd sg13_hv_nmos w=2u   l=2u    as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u
xmsp  sense  enb    vin    vin sg13_hv_pmos w=0.5u l=16.7u as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
xmsc  sense  enb    gnd    gnd sg13_hv_nmos w=1u   l=0.45u as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u

* In weak inversion the K = 4 loop has a gain near 4, so leakage alone starts
* the bare core within milliseconds at 85 C. This clamp holds nbias at gnd
* while sense is high, which makes zero current a stable state that only xmsu
* leaves. It shares xmsu's gate at a fifteenth of its W/L, so it never wins.
xmsk  nbias  sense  gnd    gnd sg13_hv_nmos w=0.5u l=50u   as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u

* ------------------------------------------------------------------------------
* Power-down switches
* ------------------------------------------------------------------------------

xmpb  pbias  enr    vin    vin sg13_hv_pmos w=1u   l=0.4u  as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
xmnb  nbias  enb    gnd    gnd sg13_hv_nmos w=1u   l=0.45u as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u

* ------------------------------------------------------------------------------
* Headroom canary
* ------------------------------------------------------------------------------

* A quarter-scale copy of the degenerated branch (diode, cascode, K device)
* with 15 segments more in its stack, 0.168 V at ss, 85 C, bcs. Below the
* input at which the core settles, the core itself sits partly in triode,
* and the canary, which has I*R less room, falls further behind. The
* unit-density N device at gnd needs the same room as a K device on src.
* With 35 segments (0.37 V there) bgood never rose at 1.8 V at ss, 85 C, bcs.
* xmcp and xmkp stay at 8 um, because at 16 um their leakage lifted bsense
* with no reference current, and bgood read high near 0.68 V of input at ff,
* -40 C in 4 of 30 samples.
xmcp  cgate  cgate  vin    vin sg13_hv_pmos w=4u   l=8u    as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u
xrn1   cgate  rn1    gnd    rppd w=0.5u l=12.8u b=0
xrn2   rn1    rn2    gnd    rppd w=0.5u l=12.8u b=0
xrn3   rn2    rn3    gnd    rppd w=0.5u l=12.8u b=0
xrn4   rn3    rn4    gnd    rppd w=0.5u l=12.8u b=0
xrn5   rn4    rn5    gnd    rppd w=0.5u l=12.8u b=0
xrn6   rn5    rn6    gnd    rppd w=0.5u l=12.8u b=0
xrn7   rn6    rn7    gnd    rppd w=0.5u l=12.8u b=0
xrn8   rn7    rn8    gnd    rppd w=0.5u l=12.8u b=0
xrn9   rn8    rn9    gnd    rppd w=0.5u l=12.8u b=0
xrn10  rn9    rn10   gnd    rppd w=0.5u l=12.8u b=0
xrn11  rn10   rn11   gnd    rppd w=0.5u l=12.8u b=0
xrn12  rn11   rn12   gnd    rppd w=0.5u l=12.8u b=0
xrn13  rn12   rn13   gnd    rppd w=0.5u l=12.8u b=0
xrn14  rn13   rn14   gnd    rppd w=0.5u l=12.8u b=0
xrn15  rn14   cmid   gnd    rppd w=0.5u l=12.8u b=0
xmcc  cmid   ncas   ccas   gnd sg13_hv_nmos w=8u   l=2u    as=2.72p  ad=2.72p  ps=16.68u pd=16.68u

* xmcn and xmkn set the trip and are matched at 6/24 um. At 2/8 um bgood rose
* with the core at 0.87 of its current in one of 30 samples at ss, 85 C, bcs.
xmcn  ccas   nbias  gnd    gnd sg13_hv_nmos w=6u   l=24u   as=2.04p  ad=2.04p  ps=12.68u pd=12.68u

* ------------------------------------------------------------------------------
* Bias good
* ------------------------------------------------------------------------------

* The canary's current, mirrored at 1.1, against a quarter N unit on nbias.
* bsense is high once the canary carries 0.91 of its share. The hysteresis
* branch adds a quarter more while bgood is high, so an input dip must go
* deeper to clear it.
xmkp  bsense cgate  vin    vin sg13_hv_pmos w=4.4u l=8u    as=1.5p   ad=1.5p   ps=9.48u  pd=9.48u
xmkn  bsense nbias  gnd    gnd sg13_hv_nmos w=6u   l=24u   as=2.04p  ad=2.04p  ps=12.68u pd=12.68u
xmhs  hys    bbad   vin    vin sg13_hv_pmos w=1u   l=0.4u  as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
xmhp  bsense cgate  hys    vin sg13_hv_pmos w=1u   l=8u    as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
xmbe  bsense enb    gnd    gnd sg13_hv_nmos w=1u   l=0.45u as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u

xmip  bbad   bsense vin    vin sg13_hv_pmos w=1u   l=0.4u  as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
xmin  bbad   bsense gnd    gnd sg13_hv_nmos w=1u   l=0.45u as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u

* bgood = not (enb or sense or bbad). The series pull-up is weak, which keeps
* bgood low below about 0.7 V of input, where nothing above can hold it.
xmgp1 bg1    enb    vin    vin sg13_hv_pmos w=2u   l=0.4u  as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u
xmgp2 bg2    sense  bg1    vin sg13_hv_pmos w=2u   l=0.4u  as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u
xmgp3 bgood  bbad   bg2    vin sg13_hv_pmos w=2u   l=0.4u  as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u
xmgn1 bgood  enb    gnd    gnd sg13_hv_nmos w=1u   l=0.45u as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
xmgn2 bgood  sense  gnd    gnd sg13_hv_nmos w=1u   l=0.45u as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
xmgn3 bgood  bbad   gnd    gnd sg13_hv_nmos w=1u   l=0.45u as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u

* Low-input hold. Below about 1 V of input at -40 C every gate of the NOR sits
* under threshold and bgood floated up to half the input on the extracted
* bias. These long devices have the whole input on their gates, so they win
* there, and they load the pull-up chain with 0.6 to 2.3 uA once bgood is
* high. Two 25 um halves in series, because one 50 um device fully on
* stalled ngspice with timestep too small in a power-good run.
xmgh  bgood  vin    hold   gnd sg13_hv_nmos w=0.5u l=25u   as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
xmgi  hold   vin    gnd    gnd sg13_hv_nmos w=0.5u l=25u   as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u

.ends talvo_bias
