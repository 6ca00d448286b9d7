* ==============================================================================
* talvo_ea.spice : folded-cascode error amplifier with VIN-referenced load
* ==============================================================================

.subckt talvo_ea vin gnd en enb bgood vref fb gate vout pbias nbias

* ------------------------------------------------------------------------------
* Input pair and tail
* ------------------------------------------------------------------------------

* 5 uA tail, one P unit
xmt tail pbias vin vin sg13_hv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* gm1 about 38 uS at 2.5 uA, which puts 0.5 gm1/Cc near 1.5 MHz. The long
* channel keeps gm1 low without starving the pair. Both devices sit in their own
* n-well tied to tail.
xm1 f1 fb   tail tail sg13_hv_pmos w=40u l=2u ng=4
+ as=10.6p ad=7.6p ps=62.12u pd=41.52u
xm2 f2 vref tail tail sg13_hv_pmos w=40u l=2u ng=4
+ as=10.6p ad=7.6p ps=62.12u pd=41.52u

* ------------------------------------------------------------------------------
* Folding sinks
* ------------------------------------------------------------------------------

* 25 uA a side, five N units each, so each cascode carries 22.5 uA
xmn1a f1 nbias gnd gnd sg13_hv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmn1b f1 nbias gnd gnd sg13_hv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmn1c f1 nbias gnd gnd sg13_hv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmn1d f1 nbias gnd gnd sg13_hv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmn1e f1 nbias gnd gnd sg13_hv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmn2a f2 nbias gnd gnd sg13_hv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmn2b f2 nbias gnd gnd sg13_hv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmn2c f2 nbias gnd gnd sg13_hv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmn2d f2 nbias gnd gnd sg13_hv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmn2e f2 nbias gnd gnd sg13_hv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* ------------------------------------------------------------------------------
* NMOS cascodes
* ------------------------------------------------------------------------------

* gmc (about 0.55 mS at 22.5 uA, weak inversion) must stay above
* 1.43 gm2 Cc^2 / (Cgate Cout) at 5 mA, or the Cc loop rings near 20 MHz.
xmc1 mirror ncasl f1 gnd sg13_hv_nmos w=160u l=0.5u ng=16
+ as=33.4p ad=30.4p ps=186.7u pd=166.1u
xmc2 gate   ncasl f2 gnd sg13_hv_nmos w=160u l=0.5u ng=16
+ as=33.4p ad=30.4p ps=186.7u pd=166.1u

* ------------------------------------------------------------------------------
* Wide-swing PMOS cascode load from VIN
* ------------------------------------------------------------------------------

* Low-density load and cascode both saturate near 0.15 V, so the gate reaches
* about 0.3 V below VIN.
xml1 a1 mirror vin vin sg13_hv_pmos w=120u l=1u ng=12
+ as=25.8p ad=22.8p ps=145.2u pd=124.6u
xml2 a2 mirror vin vin sg13_hv_pmos w=120u l=1u ng=12
+ as=25.8p ad=22.8p ps=145.2u pd=124.6u
xmk1 mirror pcasl a1 vin sg13_hv_pmos w=80u l=0.5u ng=8
+ as=18.2p ad=15.2p ps=103.6u pd=83.04u
xmk2 gate   pcasl a2 vin sg13_hv_pmos w=80u l=0.5u ng=8
+ as=18.2p ad=15.2p ps=103.6u pd=83.04u

* ------------------------------------------------------------------------------
* Local cascode bias
* ------------------------------------------------------------------------------

* The shared pcas and ncas suit unit-density cascodes only. These wide
* cascodes take their gate bias from two local diodes, which keep about
* 0.15 V on the load and 0.3 V on the folding sinks.
xmbp pcasl pcasl vin vin sg13_hv_pmos w=6u l=1u as=2.04p ad=2.04p ps=12.68u pd=12.68u
xmbn pcasl nbias gnd gnd sg13_hv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmbq ncasl pbias vin vin sg13_hv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmbd ncasl ncasl gnd gnd sg13_hv_nmos w=2u l=3u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* ------------------------------------------------------------------------------
* Compensation
* ------------------------------------------------------------------------------

* 2 pF, about 2.2 times the gate node. p2 = gm2 Cc / (Cgate Cout) sits near
* 1.6 wu at no load, and a larger Cc lets the Cc loop ring at 5 mA.
xcc vout f2 cap_cmim w=36.5u l=36.5u

* ------------------------------------------------------------------------------
* Gate pull-up
* ------------------------------------------------------------------------------

* EN is taken back from enb at full VIN level, so a pin held below a rising
* VIN never half opens the pull-up
xmri enr  enb   gnd gnd sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmrp enr  enb   vin vin sg13_hv_pmos w=2u l=0.4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmpe gate enr   vin vin sg13_hv_pmos w=2u l=0.4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmpb gate bgood vin vin sg13_hv_pmos w=2u l=0.4u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* ------------------------------------------------------------------------------
* Estimated wire loads
* ------------------------------------------------------------------------------

xcwg gate   gnd cparasitic c=20f
xcw1 f1     gnd cparasitic c=20f
xcw2 f2     gnd cparasitic c=20f
xcwm mirror gnd cparasitic c=10f
xcwt tail   gnd cparasitic c=10f

.ends talvo_ea
