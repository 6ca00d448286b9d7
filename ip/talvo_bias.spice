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
* about 0.35 V, which leaves room at 1.8 V and -40 C.
xm3   pbias pbias  vin vin sg13_hv_pmos w=4u   l=2u    as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u
xm4   ncas  pbias  vin vin sg13_hv_pmos w=4u   l=2u    as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u

* 60 kohm at 5 uA lifts ncas 0.3 V above the N-unit diode
xrc   ncas  nbias  gnd rppd w=0.5u l=118u b=0

* N-unit diode sets nbias; the degenerated side is four N units (K = 4)
xm1   nbias nbias  gnd gnd sg13_hv_nmos w=2u   l=2u    as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u
xm2a  pbias nbias  src gnd sg13_hv_nmos w=2u   l=2u    as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u
xm2b  pbias nbias  src gnd sg13_hv_nmos w=2u   l=2u    as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u
xm2c  pbias nbias  src gnd sg13_hv_nmos w=2u   l=2u    as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u
xm2d  pbias nbias  src gnd sg13_hv_nmos w=2u   l=2u    as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u

* 27.8 kohm sets 5.0 uA at typical
xrs   src   gnd    gnd rppd w=3u   l=320u b=0

* ------------------------------------------------------------------------------
* Start-up
* ------------------------------------------------------------------------------

* sense sits at vin while the core is off. xmsu then draws current from the
* pbias diode, which the P mirror hands on to xm1. Once xm1 carries more than
* the pull-up's 0.3 uA, its copy xmsn pulls sense to gnd and xmsu is off.
* enb clamps sense low in power-down.
xmsu  pbias sense  gnd gnd sg13_hv_nmos w=0.3u l=2u    as=0.102p ad=0.102p ps=1.28u  pd=1.28u
xmsn  sense nbias  gnd gnd sg13_hv_nmos w=2u   l=2u    as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u
xmsp  sense enb    vin vin sg13_hv_pmos w=0.3u l=40u   as=0.102p ad=0.102p ps=1.28u  pd=1.28u
xmsc  sense enb    gnd gnd sg13_hv_nmos w=1u   l=0.45u as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u

* In weak inversion the K = 4 loop has a gain near 4, so leakage alone starts
* the bare core within milliseconds at 85 C. This clamp holds nbias at gnd
* while sense is high, which makes zero current a stable state that only xmsu
* leaves. It shares xmsu's gate at a fifteenth of its W/L, so it never wins.
xmsk  nbias sense  gnd gnd sg13_hv_nmos w=0.3u l=30u   as=0.102p ad=0.102p ps=1.28u  pd=1.28u

* ------------------------------------------------------------------------------
* PMOS cascode bias
* ------------------------------------------------------------------------------

* quarter units at L = 4 um keep the P-unit current density at 1.25 uA;
* 240 kohm gives the 0.3 V below the diode
xmpd  pdio  pdio   vin vin sg13_hv_pmos w=2u   l=4u    as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u
xrp   pdio  pcas   gnd rppd w=0.5u l=470u b=0
xmps  pcas  nbias  gnd gnd sg13_hv_nmos w=1u   l=4u    as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u

* ------------------------------------------------------------------------------
* Power-down switches
* ------------------------------------------------------------------------------

xmpb  pbias enr    vin vin sg13_hv_pmos w=1u   l=0.4u  as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
xmpc  pcas  enr    vin vin sg13_hv_pmos w=1u   l=0.4u  as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
xmnb  nbias enb    gnd gnd sg13_hv_nmos w=1u   l=0.45u as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
xmnc  ncas  enb    gnd gnd sg13_hv_nmos w=1u   l=0.45u as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u

* ------------------------------------------------------------------------------
* Bias good
* ------------------------------------------------------------------------------

* Half a P unit under a pcas cascode feeds 800 kohm. At slow_cold the
* reference is 3.6 uA, and a quarter unit left bsense at the NMOS threshold,
* so bgood stayed low in some mismatch samples. Half a unit gives about
* 1.4 V there, limited by the cascode. The cascode keeps the share off while
* pcas is still held at vin.
xmbs  bshare pbias vin vin sg13_hv_pmos w=2u   l=2u    as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u
xmbk  bsense pcas  bshare vin sg13_hv_pmos w=2u l=1u as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u
xrb   bsense gnd   gnd rppd w=0.5u l=1570u b=0

* held low in power-down and while the start-up draws on pbias
xmbe  bsense enb   gnd gnd sg13_hv_nmos w=1u   l=0.45u as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
xmbu  bsense sense gnd gnd sg13_hv_nmos w=1u   l=0.45u as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u

* the weak load puts the trip point just above the NMOS threshold
xmbn  bgoodb bsense gnd gnd sg13_hv_nmos w=1u l=1u   as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
xmbp  bgoodb gnd   vin vin sg13_hv_pmos w=0.3u l=40u   as=0.102p ad=0.102p ps=1.28u  pd=1.28u

* Skewed low, because below about 0.7 V of VIN the load above is too weak to
* lift bgoodb and a balanced inverter let bgood follow VIN.
xmgn  bgood bgoodb gnd gnd sg13_hv_nmos w=2u   l=0.45u as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u
xmgp  bgood bgoodb vin vin sg13_hv_pmos w=0.5u l=1u    as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u

* ------------------------------------------------------------------------------
* Estimated wire loads
* ------------------------------------------------------------------------------

* bias lines run to both neighbouring blocks
xcwpb pbias gnd cparasitic c=40f
xcwpc pcas  gnd cparasitic c=20f
xcwnb nbias gnd cparasitic c=40f
xcwnc ncas  gnd cparasitic c=20f
xcwe  enb   gnd cparasitic c=20f
xcwg  bgood gnd cparasitic c=20f

.ends talvo_bias
