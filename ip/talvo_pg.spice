* ==============================================================================
* talvo_pg.spice : power-good comparator with hysteresis and arm latch
* ==============================================================================

.subckt talvo_pg vin gnd vout en enb bgood vref pg_rise pg_fall pbias pg rst_n

* ------------------------------------------------------------------------------
* Enable decode
* ------------------------------------------------------------------------------

* ok is high only while EN and bgood are both high. Logic devices here and
* below are minimum length, 1 um PMOS over 0.5 um NMOS, unless noted.
xmbgp bgoodb bgood vin vin sg13_hv_pmos w=1u l=0.4u
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmbgn bgoodb bgood gnd gnd sg13_hv_nmos w=0.5u l=0.45u
+ as=0.17p ad=0.17p ps=1.68u pd=1.68u

xmokp1 okm   enb    vin vin sg13_hv_pmos w=1u l=0.4u
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmokp2 ok    bgoodb okm vin sg13_hv_pmos w=1u l=0.4u
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmokn1 ok    enb    gnd gnd sg13_hv_nmos w=0.5u l=0.45u
+ as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmokn2 ok    bgoodb gnd gnd sg13_hv_nmos w=0.5u l=0.45u
+ as=0.17p ad=0.17p ps=1.68u pd=1.68u

xmobp okb ok vin vin sg13_hv_pmos w=1u l=0.4u
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmobn okb ok gnd gnd sg13_hv_nmos w=0.5u l=0.45u
+ as=0.17p ad=0.17p ps=1.68u pd=1.68u

* ------------------------------------------------------------------------------
* Threshold select
* ------------------------------------------------------------------------------

* NMOS-only switches, since a PMOS cannot pass a 0.6 V tap, 1 um wide for
* about 20 kohm at 1.8 V. Their gates come from two trip points of s2 (sf at a
* low one, pgb at a high one), so each tap closes before the other opens. A tap
* left floating at the threshold holds the comparator balanced indefinitely.
xmsr tap pgb pg_rise gnd sg13_hv_nmos w=1u l=0.45u
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmsf tap sf  pg_fall gnd sg13_hv_nmos w=1u l=0.45u
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ------------------------------------------------------------------------------
* Comparator
* ------------------------------------------------------------------------------

* one P unit, 5 uA tail
xmt  tail pbias vin vin sg13_hv_pmos w=4u l=2u
+ as=1.36p ad=1.36p ps=8.68u pd=8.68u

* Input pair in its own well at the common source. A W/L of 20 moves it toward
* weak inversion (gm/Id near 15) for speed, and 20 um2 each keeps its share of
* the threshold spread near 2.7 mV sigma at VOUT.
xm1 d1 vref tail tail sg13_hv_pmos w=20u l=1u
+ as=6.8p ad=6.8p ps=40.68u pd=40.68u
xm2 o1 tap  tail tail sg13_hv_pmos w=20u l=1u
+ as=6.8p ad=6.8p ps=40.68u pd=40.68u

* mirror load, long and strongly inverted so its mismatch counts a third
xmn1 d1 d1 gnd gnd sg13_hv_nmos w=4u l=8u
+ as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmn2 o1 d1 gnd gnd sg13_hv_nmos w=4u l=8u
+ as=1.36p ad=1.36p ps=8.68u pd=8.68u

* Second stage: a half P unit (2.5 uA) into the mirror's W/L at a sixteenth of
* its area, which trips near the mirror's gate voltage and keeps o1 light
xmn3 s2 o1    gnd gnd sg13_hv_nmos w=1u l=2u
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmp3 s2 pbias vin vin sg13_hv_pmos w=2u l=2u
+ as=0.68p ad=0.68p ps=4.68u pd=4.68u

* holds s2 low while the bias is off or not good
xmsd s2 okb gnd gnd sg13_hv_nmos w=0.5u l=0.45u
+ as=0.17p ad=0.17p ps=1.68u pd=1.68u

* ------------------------------------------------------------------------------
* Gated decision
* ------------------------------------------------------------------------------

* low trip: sf = ok and (s2 above about one NMOS threshold), from a strong
* pull-down against a long, narrow pull-up
xmlop s2n s2  vin vin sg13_hv_pmos w=0.3u l=2u
+ as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmlon s2n s2  gnd gnd sg13_hv_nmos w=2u l=0.45u
+ as=0.68p ad=0.68p ps=4.68u pd=4.68u

xmsfp1 sfm s2n vin vin sg13_hv_pmos w=1u l=0.4u
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmsfp2 sf  okb sfm vin sg13_hv_pmos w=1u l=0.4u
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmsfn1 sf  s2n gnd gnd sg13_hv_nmos w=0.5u l=0.45u
+ as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmsfn2 sf  okb gnd gnd sg13_hv_nmos w=0.5u l=0.45u
+ as=0.17p ad=0.17p ps=1.68u pd=1.68u

* high trip: pgb = not (ok and s2), weak stacked pull-down
xmgp1 pgb ok  vin vin sg13_hv_pmos w=2u l=0.4u
+ as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmgp2 pgb s2  vin vin sg13_hv_pmos w=2u l=0.4u
+ as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmgn1 pgb s2  pgbm gnd sg13_hv_nmos w=0.3u l=1u
+ as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmgn2 pgbm ok gnd  gnd sg13_hv_nmos w=0.3u l=1u
+ as=0.102p ad=0.102p ps=1.28u pd=1.28u

xmqp pgq pgb vin vin sg13_hv_pmos w=1u l=0.4u
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmqn pgq pgb gnd gnd sg13_hv_nmos w=0.5u l=0.45u
+ as=0.17p ad=0.17p ps=1.68u pd=1.68u

* ------------------------------------------------------------------------------
* Arm latch
* ------------------------------------------------------------------------------

* qb = not (ok and vok and (pgq or q)), so ok or vok low resets it whatever
* pgq does
xmlp1 qb  ok  vin vin sg13_hv_pmos w=1u l=0.4u
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmlp2 lm  pgq vin vin sg13_hv_pmos w=1u l=0.4u
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmlp3 qb  q   lm  vin sg13_hv_pmos w=1u l=0.4u
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmln1 qb  pgq ln  gnd sg13_hv_nmos w=0.5u l=0.45u
+ as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmln2 qb  q   ln  gnd sg13_hv_nmos w=0.5u l=0.45u
+ as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmln3 ln  ok  lv  gnd sg13_hv_nmos w=0.5u l=0.45u
+ as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmln4 lv  vok gnd gnd sg13_hv_nmos w=0.5u l=0.45u
+ as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmlp4 qb  vok vin vin sg13_hv_pmos w=1u l=0.4u
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u

xmlqp q qb vin vin sg13_hv_pmos w=1u l=0.4u
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmlqn q qb gnd gnd sg13_hv_nmos w=0.5u l=0.45u
+ as=0.17p ad=0.17p ps=1.68u pd=1.68u

* ------------------------------------------------------------------------------
* Output stages
* ------------------------------------------------------------------------------

* Powered from VOUT but driven from the VIN domain. A high input turns the
* pull-down fully on and the PMOS fully off, so pg and rst_n read low at any
* VOUT while the VIN logic holds them, bias or no bias. 1 um PMOS drive the
* 30 fF of wire and sequencer input in a few ns.
xmpop pg    pgb vout vout sg13_hv_pmos w=1u l=0.4u
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmpon pg    pgb gnd  gnd  sg13_hv_nmos w=0.5u l=0.45u
+ as=0.17p ad=0.17p ps=1.68u pd=1.68u

xmrop rst_n qb  vout vout sg13_hv_pmos w=1u l=0.4u
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmron rst_n qb  gnd  gnd  sg13_hv_nmos w=0.5u l=0.45u
+ as=0.17p ad=0.17p ps=1.68u pd=1.68u

* ------------------------------------------------------------------------------
* Output collapse detector
* ------------------------------------------------------------------------------

* vok falls once VOUT drops below 0.64 to 0.80 V (over the corners and
* crossings), well under the deepest specified dip of 0.97 V, and resets the
* arm latch, so rst_n holds the sequencer in reset when the output returns.
* A quarter P unit (1.25 uA) against a 1/1 um NMOS trips about 0.1 V above
* the NMOS threshold. ok low holds vlo at VIN, so vok cannot float in
* power-down.
xmdp vlo pbias vin vin sg13_hv_pmos w=1u l=2u
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmdn vlo vout  gnd gnd sg13_hv_nmos w=1u l=1u
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmdh vlo ok    vin vin sg13_hv_pmos w=1u l=0.4u
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u

xmvp vok vlo vin vin sg13_hv_pmos w=1u l=0.4u
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmvn vok vlo gnd gnd sg13_hv_nmos w=0.5u l=0.45u
+ as=0.17p ad=0.17p ps=1.68u pd=1.68u

* ------------------------------------------------------------------------------
* Estimated wire loads
* ------------------------------------------------------------------------------

* tap run from the divider, comparator high-impedance node, outputs to the
* sequencer
xcwt  tap   gnd cparasitic c=5f
xcwo  o1    gnd cparasitic c=5f
xcwp  pg    gnd cparasitic c=20f
xcwr  rst_n gnd cparasitic c=20f

* short local runs of the decision and latch logic
xcws2 s2    gnd cparasitic c=5f
xcwsn s2n   gnd cparasitic c=5f
xcwsf sf    gnd cparasitic c=5f
xcwpb pgb   gnd cparasitic c=5f
xcwpq pgq   gnd cparasitic c=5f
xcwq  q     gnd cparasitic c=5f
xcwqb qb    gnd cparasitic c=5f
xcwlv lv    gnd cparasitic c=2f

* ok runs to the decision logic, the latch and the detector
xcwok ok    gnd cparasitic c=5f

* detector, its VOUT run from the pass device
xcwvl vlo   gnd cparasitic c=5f
xcwvk vok   gnd cparasitic c=5f
xcwvo vout  gnd cparasitic c=10f

.ends talvo_pg
