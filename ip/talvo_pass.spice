* ==============================================================================
* talvo_pass.spice : PMOS pass device and rppd feedback divider
* ==============================================================================

.subckt talvo_pass vin gate vout gnd fb pg_rise pg_fall clamp pbias

* ------------------------------------------------------------------------------
* Pass device
* ------------------------------------------------------------------------------

* 5 mA at VSG 1.2 V and VSD 0.6 V at ss, -40 C needs about 480 um; 600 um leaves
* 25% for the ASK dip and keeps the gate above the EA cascode floor
xmp vout gate vin vin sg13_hv_pmos w=600u l=0.4u ng=60
+ as=117p ad=114p ps=643.4u pd=622.8u

* ------------------------------------------------------------------------------
* Feedback divider
* ------------------------------------------------------------------------------

* 16 units of 375 ohm (w 6 um, 50 um2 each, about 0.3% ratio matching), 6 kohm
* in all. Its 200 uA keeps the pass gm up at no load, where gm2 sets the
* second pole gm2 Cc / (Cgate Cout). At 100 uA the no-load margin at fast_hot
* was 53 degrees, and at 150 uA the margin with 1 nF there was 42 degrees.
* The lowest unit of the upper half is split at the power-good taps:
* pg_fall = 6/11 and pg_rise = 10/19 of vout, lengths include both end contacts.
* The highest unit of the lower half is split at the clamp tap, 20/42 of
* vout, which meets VREF at 1.26 V.
xrt1 vout t1      gnd rppd w=6u l=8.42u b=0
xrt2 t1   t2      gnd rppd w=6u l=8.42u b=0
xrt3 t2   t3      gnd rppd w=6u l=8.42u b=0
xrt4 t3   t4      gnd rppd w=6u l=8.42u b=0
xrt5 t4   t5      gnd rppd w=6u l=8.42u b=0
xrt6 t5   t6      gnd rppd w=6u l=8.42u b=0
xrt7 t6   t7      gnd rppd w=6u l=8.42u b=0
xrtc t7   pg_fall gnd rppd w=6u l=2.10u b=0
xrtb pg_fall pg_rise gnd rppd w=6u l=2.39u b=0
xrta pg_rise fb   gnd rppd w=6u l=3.39u b=0

xrbc fb   clamp   gnd rppd w=6u l=3.04u b=0
xrb1 clamp b1     gnd rppd w=6u l=5.11u b=0
xrb2 b1   b2      gnd rppd w=6u l=8.42u b=0
xrb3 b2   b3      gnd rppd w=6u l=8.42u b=0
xrb4 b3   b4      gnd rppd w=6u l=8.42u b=0
xrb5 b4   b5      gnd rppd w=6u l=8.42u b=0
xrb6 b5   b6      gnd rppd w=6u l=8.42u b=0
xrb7 b6   b7      gnd rppd w=6u l=8.42u b=0
xrb8 b7   gnd     gnd rppd w=6u l=8.42u b=0

* ------------------------------------------------------------------------------
* Current limit
* ------------------------------------------------------------------------------

* placed after the divider, which so keeps its mismatch draws (ngspice takes
* them in netlist order)

* One 2 um finger at the pass device's length carries 1/300 of its current,
* 17 uA at 5 mA.
xms  ls   gate vin vin sg13_hv_pmos w=2u l=0.4u
+ as=0.68p ad=0.68p ps=4.68u pd=4.68u

* The sense current fills a reference share (four N units on one P unit, 20 uA)
* and 27 kohm of rppd before ls reaches the threshold of xmnx, near 45 uA. The
* share rises with temperature and the resistor's part, set by an NMOS
* threshold, falls, so the limit spans 1.7 to 1 over the corners and crossings.
* A reference share alone spanned 2.3 to 1.
xmrp nth  pbias vin vin sg13_hv_pmos w=4u l=2u
+ as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmrn nth  nth  gnd gnd sg13_hv_nmos w=2u l=2u
+ as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmth ls   nth  gnd gnd sg13_hv_nmos w=8u l=2u
+ as=2.72p ad=2.72p ps=16.68u pd=16.68u
xrs1 ls   rs1  gnd rppd w=0.5u l=12.8u b=0
xrs2 rs1  rs2  gnd rppd w=0.5u l=12.8u b=0
xrs3 rs2  rs3  gnd rppd w=0.5u l=12.8u b=0
xrs4 rs3  gnd  gnd rppd w=0.5u l=12.8u b=0

* The excess is mirrored ten times onto the gate against the amplifier's pull
* down of 10 to 25 uA. Every node but the gate is a diode, so the loop has one
* slow pole and settles without ringing when a short is applied or removed.
* The mirror is narrow, because a 2/20 um one added about 20 fF to the gate and
* took the release peak past 1.30 V at fast_hot.
xmnx ls   ls   gnd gnd sg13_hv_nmos w=2u l=1u
+ as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmny pm   ls   gnd gnd sg13_hv_nmos w=2u l=1u
+ as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmpd pm   pm   vin vin sg13_hv_pmos w=0.5u l=0.4u
+ as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmpu gate pm   vin vin sg13_hv_pmos w=5u l=0.4u
+ as=1.7p ad=1.7p ps=10.68u pd=10.68u

* ------------------------------------------------------------------------------
* Estimated wire loads
* ------------------------------------------------------------------------------

* gate strap across 60 fingers, vout bus to the macro edge, fb and clamp
* runs to the EA
xcwg  gate vin  cparasitic c=40f
xcwo  vout gnd  cparasitic c=80f
xcwf  fb   gnd  cparasitic c=8f
xcwc  clamp gnd cparasitic c=8f
xcwr  pg_rise gnd cparasitic c=5f
xcwl  pg_fall gnd cparasitic c=5f

* limiter nodes beside the pass fingers, pbias run from the bias
xcwls ls    gnd cparasitic c=5f
xcwnt nth   gnd cparasitic c=3f
xcwpm pm    vin cparasitic c=5f
xcwpb pbias vin cparasitic c=10f

.ends talvo_pass
