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

* 112 equal units of 244 ohm counted from gnd, 27.3 kohm and 44 uA in all. The
* taps sit at unit boundaries: clamp at 53 (1.268 V), fb at 56, pg_rise at 59
* (1.139 V) and pg_fall at 61 (1.102 V). Each unit's own w and l spread adds
* to the sheet's, so a unit of 2/1.6 um (179 um2 a half) keeps the fb ratio
* within 0.27% at 3 sigma where 110 um2 a half gave 0.34%. The no-load pass gm
* now comes from 44 uA, and the amplifier's floor current keeps the loop
* under the second pole there.
xrd1   d1      gnd     gnd rppd w=2u l=1.6u b=0
xrd2   d2      d1      gnd rppd w=2u l=1.6u b=0
xrd3   d3      d2      gnd rppd w=2u l=1.6u b=0
xrd4   d4      d3      gnd rppd w=2u l=1.6u b=0
xrd5   d5      d4      gnd rppd w=2u l=1.6u b=0
xrd6   d6      d5      gnd rppd w=2u l=1.6u b=0
xrd7   d7      d6      gnd rppd w=2u l=1.6u b=0
xrd8   d8      d7      gnd rppd w=2u l=1.6u b=0
xrd9   d9      d8      gnd rppd w=2u l=1.6u b=0
xrd10  d10     d9      gnd rppd w=2u l=1.6u b=0
xrd11  d11     d10     gnd rppd w=2u l=1.6u b=0
xrd12  d12     d11     gnd rppd w=2u l=1.6u b=0
xrd13  d13     d12     gnd rppd w=2u l=1.6u b=0
xrd14  d14     d13     gnd rppd w=2u l=1.6u b=0
xrd15  d15     d14     gnd rppd w=2u l=1.6u b=0
xrd16  d16     d15     gnd rppd w=2u l=1.6u b=0
xrd17  d17     d16     gnd rppd w=2u l=1.6u b=0
xrd18  d18     d17     gnd rppd w=2u l=1.6u b=0
xrd19  d19     d18     gnd rppd w=2u l=1.6u b=0
xrd20  d20     d19     gnd rppd w=2u l=1.6u b=0
xrd21  d21     d20     gnd rppd w=2u l=1.6u b=0
xrd22  d22     d21     gnd rppd w=2u l=1.6u b=0
xrd23  d23     d22     gnd rppd w=2u l=1.6u b=0
xrd24  d24     d23     gnd rppd w=2u l=1.6u b=0
xrd25  d25     d24     gnd rppd w=2u l=1.6u b=0
xrd26  d26     d25     gnd rppd w=2u l=1.6u b=0
xrd27  d27     d26     gnd rppd w=2u l=1.6u b=0
xrd28  d28     d27     gnd rppd w=2u l=1.6u b=0
xrd29  d29     d28     gnd rppd w=2u l=1.6u b=0
xrd30  d30     d29     gnd rppd w=2u l=1.6u b=0
xrd31  d31     d30     gnd rppd w=2u l=1.6u b=0
xrd32  d32     d31     gnd rppd w=2u l=1.6u b=0
xrd33  d33     d32     gnd rppd w=2u l=1.6u b=0
xrd34  d34     d33     gnd rppd w=2u l=1.6u b=0
xrd35  d35     d34     gnd rppd w=2u l=1.6u b=0
xrd36  d36     d35     gnd rppd w=2u l=1.6u b=0
xrd37  d37     d36     gnd rppd w=2u l=1.6u b=0
xrd38  d38     d37     gnd rppd w=2u l=1.6u b=0
xrd39  d39     d38     gnd rppd w=2u l=1.6u b=0
xrd40  d40     d39     gnd rppd w=2u l=1.6u b=0
xrd41  d41     d40     gnd rppd w=2u l=1.6u b=0
xrd42  d42     d41     gnd rppd w=2u l=1.6u b=0
xrd43  d43     d42     gnd rppd w=2u l=1.6u b=0
xrd44  d44     d43     gnd rppd w=2u l=1.6u b=0
xrd45  d45     d44     gnd rppd w=2u l=1.6u b=0
xrd46  d46     d45     gnd rppd w=2u l=1.6u b=0
xrd47  d47     d46     gnd rppd w=2u l=1.6u b=0
xrd48  d48     d47     gnd rppd w=2u l=1.6u b=0
xrd49  d49     d48     gnd rppd w=2u l=1.6u b=0
xrd50  d50     d49     gnd rppd w=2u l=1.6u b=0
xrd51  d51     d50     gnd rppd w=2u l=1.6u b=0
xrd52  d52     d51     gnd rppd w=2u l=1.6u b=0
xrd53  clamp   d52     gnd rppd w=2u l=1.6u b=0
xrd54  d54     clamp   gnd rppd w=2u l=1.6u b=0
xrd55  d55     d54     gnd rppd w=2u l=1.6u b=0
xrd56  fb      d55     gnd rppd w=2u l=1.6u b=0
xrd57  d57     fb      gnd rppd w=2u l=1.6u b=0
xrd58  d58     d57     gnd rppd w=2u l=1.6u b=0
xrd59  pg_rise d58     gnd rppd w=2u l=1.6u b=0
xrd60  d60     pg_rise gnd rppd w=2u l=1.6u b=0
xrd61  pg_fall d60     gnd rppd w=2u l=1.6u b=0
xrd62  d62     pg_fall gnd rppd w=2u l=1.6u b=0
xrd63  d63     d62     gnd rppd w=2u l=1.6u b=0
xrd64  d64     d63     gnd rppd w=2u l=1.6u b=0
xrd65  d65     d64     gnd rppd w=2u l=1.6u b=0
xrd66  d66     d65     gnd rppd w=2u l=1.6u b=0
xrd67  d67     d66     gnd rppd w=2u l=1.6u b=0
xrd68  d68     d67     gnd rppd w=2u l=1.6u b=0
xrd69  d69     d68     gnd rppd w=2u l=1.6u b=0
xrd70  d70     d69     gnd rppd w=2u l=1.6u b=0
xrd71  d71     d70     gnd rppd w=2u l=1.6u b=0
xrd72  d72     d71     gnd rppd w=2u l=1.6u b=0
xrd73  d73     d72     gnd rppd w=2u l=1.6u b=0
xrd74  d74     d73     gnd rppd w=2u l=1.6u b=0
xrd75  d75     d74     gnd rppd w=2u l=1.6u b=0
xrd76  d76     d75     gnd rppd w=2u l=1.6u b=0
xrd77  d77     d76     gnd rppd w=2u l=1.6u b=0
xrd78  d78     d77     gnd rppd w=2u l=1.6u b=0
xrd79  d79     d78     gnd rppd w=2u l=1.6u b=0
xrd80  d80     d79     gnd rppd w=2u l=1.6u b=0
xrd81  d81     d80     gnd rppd w=2u l=1.6u b=0
xrd82  d82     d81     gnd rppd w=2u l=1.6u b=0
xrd83  d83     d82     gnd rppd w=2u l=1.6u b=0
xrd84  d84     d83     gnd rppd w=2u l=1.6u b=0
xrd85  d85     d84     gnd rppd w=2u l=1.6u b=0
xrd86  d86     d85     gnd rppd w=2u l=1.6u b=0
xrd87  d87     d86     gnd rppd w=2u l=1.6u b=0
xrd88  d88     d87     gnd rppd w=2u l=1.6u b=0
xrd89  d89     d88     gnd rppd w=2u l=1.6u b=0
xrd90  d90     d89     gnd rppd w=2u l=1.6u b=0
xrd91  d91     d90     gnd rppd w=2u l=1.6u b=0
xrd92  d92     d91     gnd rppd w=2u l=1.6u b=0
xrd93  d93     d92     gnd rppd w=2u l=1.6u b=0
xrd94  d94     d93     gnd rppd w=2u l=1.6u b=0
xrd95  d95     d94     gnd rppd w=2u l=1.6u b=0
xrd96  d96     d95     gnd rppd w=2u l=1.6u b=0
xrd97  d97     d96     gnd rppd w=2u l=1.6u b=0
xrd98  d98     d97     gnd rppd w=2u l=1.6u b=0
xrd99  d99     d98     gnd rppd w=2u l=1.6u b=0
xrd100 d100    d99     gnd rppd w=2u l=1.6u b=0
xrd101 d101    d100    gnd rppd w=2u l=1.6u b=0
xrd102 d102    d101    gnd rppd w=2u l=1.6u b=0
xrd103 d103    d102    gnd rppd w=2u l=1.6u b=0
xrd104 d104    d103    gnd rppd w=2u l=1.6u b=0
xrd105 d105    d104    gnd rppd w=2u l=1.6u b=0
xrd106 d106    d105    gnd rppd w=2u l=1.6u b=0
xrd107 d107    d106    gnd rppd w=2u l=1.6u b=0
xrd108 d108    d107    gnd rppd w=2u l=1.6u b=0
xrd109 d109    d108    gnd rppd w=2u l=1.6u b=0
xrd110 d110    d109    gnd rppd w=2u l=1.6u b=0
xrd111 d111    d110    gnd rppd w=2u l=1.6u b=0
xrd112 vout    d111    gnd rppd w=2u l=1.6u b=0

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
