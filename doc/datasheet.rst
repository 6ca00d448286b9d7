Talvo 1.20 V, 5 mA low-dropout regulator
=========================================

1. Description
--------------

Talvo is a low-dropout regulator hard macro in IHP SG13G2 for the core supply
of an NFC-powered sensor tag. It takes the tag's rectified rail (VIN, 1.8 to
3.0 V) and delivers 1.20 V at up to 5 mA into a 300 pF on-chip cap_cmim
capacitor. Enable (EN) powers it down, and READY is raised once the output
has been good for eight clocks of a 1 MHz clock.

The reader's 10% ASK modulation dips VIN at every symbol. The error
amplifier's PMOS cascode load is tied to VIN, so the pass gate sits a fixed
source-gate voltage below VIN and follows each dip (supply-referenced gate
drive). Cascode compensation keeps the loop fast for load steps. The
amplifier's tail and folding currents follow the load through a replica of
the pass device, from a floor at no load to the full currents near 0.5 mA,
so the regulator draws about 108 uA with no load (section 4).

Every analog block is a hand-written sg13_hv transistor netlist in ``ip/``.
The bias and the error amplifier are drawn by a Magic script
(``layout/core.tcl``) from the kit's device generators, and every bench
simulates their extracted layouts in place. The amplifier's input pair is
common-centroid (ABBA over BAAB) with dummies in its own guarded n-well, and
its sinks, cascodes and load are interdigitated with dummies. The pass device
and the power-good block are simulated from their schematics with estimated
wire loads. The sequencer is SystemVerilog in ``rtl/`` and runs in the
top-level benches through ngspice's d_cosim with Icarus. READY leaves through
a kit buffer (sg13g2_buf_1) powered from VOUT.

2. Block diagram
----------------

The blocks and their connections are shown below. talvo_bias and talvo_ea are
drawn, and talvo_pass and talvo_pg are simulated from their schematics.

::

   VIN ─┬──────────────┬──────────────────┬───────────────────┐
        │              │                  │                   │
   EN ─►├─ talvo_bias ─┼─ pbias nbias ───►├─ talvo_ea ─ gate ►├─ talvo_pass ─┬─► VOUT 1.20 V
        │  [drawn]     │  enb bgood       │  [drawn]          │  PMOS 600/0.4 │   300 pF
        │  beta mult.  │                  │  folded cascode   │  current limit│
        │  + start-up  │                  │  Cc to VOUT ◄─────┼── fb          │
        │  + headroom  │        VREF ────►│  VIN feed-forward │  rppd divider │
        │    flag      │        0.6 V     │  release clamp ◄──┼── clamp tap   │
        │              │                  │                   │  pg taps      │
        │              └─────────────────►├─ talvo_pg ◄───────┘               │
        │                                 │  comparator, arm latch,           │
        │                                 │  collapse detector ──► pg, rst_n  │
        │                                                                     │
   CLK 1 MHz ───────────────────────────────► talvo_seq (SystemVerilog) ──────┴─► READY

3. Pins
-------

The pins are listed in the next table.

===== ====== ======== ============================================
Pin   Dir    Domain   Description
===== ====== ======== ============================================
VIN   supply          Rectified rail, 1.8 to 3.0 V
GND   supply          Ground
VOUT  out             1.20 V core supply, 0 to 5 mA, 300 pF
EN    in     VIN      Enable, high runs
VREF  in              0.6 V reference
CLK   in     VOUT     1 MHz sequencer clock
READY out    VOUT     High once VOUT has been good for 8 clocks
===== ====== ======== ============================================

The input levels in the next table come from the pins testbench of ``make
pins`` (extracted bias and amplifier, schematic pass device and power-good,
runs and commands in ``doc/pins.rst``). EN is read by an inverter from VIN,
so its levels scale with the input. CLK feeds the sequencer, whose cells run
from VOUT. Its levels are those of a sg13g2_buf_1 powered from the regulated
VOUT at typical, and the top-level figures of section 6 assume the
co-simulation bridge's levels instead.

===== ========================================== ==================== ====================
Pin   Level                                      VIN 1.8 V            VIN 3.0 V
===== ========================================== ==================== ====================
EN    rising threshold, typical (corner range)   0.875 (0.872-0.884)  1.406 (1.379-1.432)
EN    falling threshold, typical (corner range)  0.838 (0.826-0.853)  1.379 (1.350-1.406)
CLK   rising and falling threshold, typical      0.608 and 0.606 V at VOUT 1.20 V
VREF  input capacitance at 1 MHz, typical        122 fF (with -870 nS of conductance)
===== ========================================== ==================== ====================

EN's thresholds are in volts and are read where enb crosses half the input on
10 us ramps. The co-simulation bridge switches CLK at 0.7 V rising and 0.5 V
falling. VREF's admittance is read in the running regulator from a 10 mV,
1 MHz sine through its 10 kohm source. The negative conductance means that
the current's in-phase part flows out of the pin.

The figures assume the pin sources in the next table, which every testbench
uses (section 11).

===== ===================================================
Pin   Source impedance
===== ===================================================
VIN   1 ohm into 200 pF of rectifier storage
VREF  10 kohm
EN    1 kohm, 10 ns edges
CLK   1 kohm, 10 ns edges
===== ===================================================

3.1 Operating conditions
~~~~~~~~~~~~~~~~~~~~~~~~

The regulator is specified over the conditions in the next table.

=================== =================== ==========================================
Condition           Range               Note
=================== =================== ==========================================
Input (VIN)         1.8 to 3.0 V        10% ASK dips at 106 kbit/s
Temperature         -40 to 85 C
Load                0 to 5 mA
Output capacitor    300 pF              cap_cmim, on chip (section 5.4)
Reference (VREF)    0.6 V               through 10 kohm
Clock (CLK)         1 MHz               VOUT level
=================== =================== ==========================================

The sign-off corners are typical (tt, 27 C, 2.4 V), slow_cold (ss, -40 C,
1.8 V, resistors, capacitors and HBTs wcs) and fast_hot (ff, 85 C, 3.0 V,
bcs). The crossings of these ranges are recorded in ``doc/crossings.rst``.
They were run before bgood's low-input hold was added to the bias and have
not been run as a whole since. The startup bench, the wake-up at 1.8 V and
the short bench have been run at single crossings since (sections 5 and
5.3).

4. Blocks
---------

The blocks and their input currents at typical with no load are given in the
next table. The currents were read by a copy of the iq bench with an ammeter
in each block's VIN (schematic, commit 34c4235), whose total of 107.5 uA
equals the iq bench's figure on the extracted core within 0.1 uA. The
divider's share is its 27.1 kohm at 1.20 V, and the rest of talvo_pass's
current is the current limit's reference branch.

=========== ============================================================ ===========
Block       Function                                                     VIN current
=========== ============================================================ ===========
talvo_bias  5 uA beta multiplier in rppd with start-up and cascoded K    15.2 uA
            devices, EN inverter, headroom-checked bias-good flag with
            a low-input hold, power-down switches (drawn, 21,048 um2)
talvo_ea    PMOS-input folded cascode with rppd-degenerated sinks and    36.6 uA
            load, VIN-referenced PMOS cascode load, tail and sinks that
            follow a 1/20 replica of the pass device from a floor of
            1 uA and 5 uA to 8 uA and 25 uA, 3.6 pF cascode
            compensation to VOUT, 0.45 pF VIN feed-forward, release
            clamp above 1.27 V (drawn, 69,053 um2)
talvo_pass  600/0.4 um PMOS pass device, output current limit from a     44.3 uA
            1/300 sense device, 112-unit rppd divider of 27 kohm with    divider,
            taps fb, pg_rise, pg_fall and clamp                          5.2 uA limit
talvo_pg    comparator of VREF against the tap its output selects,       6.2 uA
            reset-dominant arm latch, output-collapse detector,
            VOUT-powered outputs
talvo_seq   wake-up sequencer (SystemVerilog), VOUT domain               from VOUT
=========== ============================================================ ===========

5. Operation
------------

With EN low the bias holds every gate at its rail, the amplifier pulls the
pass gate to VIN, the power-good block holds pg and rst_n low, and the divider
discharges VOUT. On the rising EN edge the start-up device kicks the beta
multiplier, bgood rises, and the amplifier slews the pass gate down. The
output ramps at the folding current over Cc. pg rises as VOUT crosses
1.14 V and releases rst_n through the arm latch. READY rises at the edge
where pg has read high nine times in a row, which is at most nine clocks
after pg.

READY clears at the second of two consecutive low reads of pg, and at once
when EN falls. A dip that holds pg low for less than one clock period never
clears it.

bgood rises only once the reference core has room to settle. Its headroom
check is a quarter-scale copy of the core's degenerated branch with 15
resistor segments more in its stack (0.168 V at ss, 85 C, resistors bcs),
so bgood rises at 1.70 V of input or less at every corner and crossing.

5.1 Load-adaptive amplifier
~~~~~~~~~~~~~~~~~~~~~~~~~~~

With no load the pass device carries only the divider's 44 uA, and its low
transconductance pulls the loop's second pole down, most with 1 nF at the
output. The amplifier's tail and folding sinks therefore follow the load. A
replica of the pass device at 1/20 (xmar) feeds the tail and the sink diode
through two PMOS devices on pbias (xmtl, xmsl), which saturate at the
fixed amplifier's currents, so the tail runs from a floor of about 1.6 uA at
no load to 8 uA, and each sink from about 7 uA to 25 uA (typical). The
currents reach 81 to 90% of the ceiling at 0.5 mA and 96 to 98% at 5 mA.
The ceiling also bounds the current limit and the wake-up ramp, which
would otherwise grow with the pass current. With no load and 1 nF the loop
crosses over at 0.49 MHz at fast_hot (stability bench, sign-off run of
commit 257a1f9, extracted bias and amplifier).

A tag's core mostly wakes from idle, so the load-step bench also steps the
load from no load to 5 mA with 100 ns edges at 1.8 V input, after READY.
The amplifier starts that step at its floor, so the output dips further than
on the 0.5 to 5 mA step and pg falls briefly, but its low pulse stays far
shorter than the 0.8 us that two clock edges need, and READY holds. The
figures are given in the next table (loadstep bench at 1.8 V and iq bench,
sign-off run of commit 257a1f9, extracted bias and amplifier; the quiescent
current at slow_cold and fast_hot from the iq bench at commit 2959cdc).

=============================== ================= ================= =================
Figure                          typical           slow_cold         fast_hot
=============================== ================= ================= =================
Undershoot, no load to 5 mA     152.9 mV          130.8 mV          175.3 mV
Longest pg low pulse            0.194 us          0.179 us          0.174 us
READY falling edges             0                 0                 0
Quiescent current, no load      107.5 uA          87.2 uA           134.2 uA
=============================== ================= ================= =================

5.2 Release clamp
~~~~~~~~~~~~~~~~~

On a load release the amplifier lifts the pass gate only at its load's
current, so VOUT overshoots until the gate has moved. Above 1.26 V a release
clamp in the amplifier compares a divider tap with VREF and adds to that
current in proportion to the overshoot. The added current is drawn from a
replica of the pass device, so it fades as the pass device turns off and
never leaves the output falling. At the regulation point the clamp is off
and draws its preamplifier's 10 uA and under 1 uA in its replicas. The
release peaks and the lowest output after a release are given in the next
table (loadstep bench at 1.8 V, sign-off run of commit 257a1f9, extracted
bias and amplifier).

=============================== ================= ================= =================
Figure                          typical           slow_cold         fast_hot
=============================== ================= ================= =================
Peak, 5 to 0.5 mA release       1.2498 V          1.2699 V          1.2388 V
Peak, 5 mA to no-load release   1.2554 V          1.2877 V          1.2437 V
Lowest output after a release   1.1874 V          1.1926 V          1.1979 V
=============================== ================= ================= =================

The drawn clamp stands lowest in the amplifier, over the end of the resistor
row that holds its two load resistors, and no two of its nets that swing
apart on a release share a neighbouring track or column. Drawn above the
amplifier, its preamplifier outputs ran 174 um side by side to their
resistors with 29 fF between them, which on a release counts twice and
delayed the clamp while the output rises at 5 mV a nanosecond into 1 nF; the
release to no load then peaked at 1.3101 V at slow_cold (sign-off run of
commit f83ea5d). With 30 mismatch samples at fast_hot the release to no load
peaks at 1.2330 to 1.2781 V, the release to 0.5 mA at 1.2208 to 1.2558 V,
and the lowest output after a release is 1.1799 to 1.2059 V (``signoff sim
signoff/talvo.toml loadstep --corner fast_hot --samples 30``, extracted bias
and amplifier, commit 4617b36). With the fixed amplifier these read 1.2540
to 1.2950 V and 1.2336 to 1.2770 V (commit d105600), and without the clamp
the release to no load peaked at 1.3044 to 1.3253 V (extracted core of
commit c35d87b).

5.3 Output current limit and recovery
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A sense device at 1/300 of the pass device fills a share of the reference
current and a resistor. Above the limit its excess is mirrored onto the pass
gate toward VIN. The share rises with temperature and the resistor's part,
set by an NMOS threshold, falls, so the limit spans less than 2 to 1 over the
corners and the limit's own crossings. While the output is shorted the
limiter holds the gate, and once the short is removed Cc throttles the gate
as at wake-up, so the output ramps back without overshoot. With the sense
device's drain on VOUT (the planted fault ``sense_drain_on_vout.patch``) the
short draws 22.7 to 97.6 mA and the output peaks at 2.91 V once the short is
removed (short bench at fast_hot on a patched copy of commit 42811e3).

When VOUT falls below about 0.7 V (0.64 to 0.80 V over the corners and
crossings) a detector in the VIN domain resets the arm latch, which holds
rst_n low until pg rises again. The sequencer, which runs from VOUT and loses
its state, then restarts from reset. The short-circuit figures are given in
the next table (short bench, a 1200 um kit NMOS from VOUT to ground for
10 us with a 240 ohm load, sign-off run of commit 257a1f9).

=============================== ================= ================= =================
Figure                          typical           slow_cold         fast_hot
=============================== ================= ================= =================
Short current (mA), 1.8 / 3.0 V 12.90 / 12.68     11.33 / 11.13     15.08 / 14.88
Peak after the short            1.1995 V          1.1993 V          1.1976 V
Clocks from pg to READY         9                 9                 8
=============================== ================= ================= =================

At the limit's crossings, on the schematic, the short current is 10.05 mA
(1.8 V) and 9.88 mA (3.0 V) at ff, -40 C with resistors wcs, and 15.88 mA
(1.8 V) and 16.66 mA (3.0 V) at ss, 85 C with resistors bcs, with the
output back at 1.1994 V or less and READY 9 clocks after pg (``signoff sim
crossings/talvo_crossings.toml short --corner ss_hot_bcs,ff_cold_wcs
--schematic --samples 0`` at commit 896a029).

5.4 Output capacitor
~~~~~~~~~~~~~~~~~~~~

The loop is stable from 200 pF to 1 nF of output capacitance with a
resistive load. The phase margins at both ends are given in the next table
(stability bench, sign-off run of commit 257a1f9, extracted bias and
amplifier), with the 5 mA load drawn through 240 ohm. With a
constant-current 5 mA load the margins are lower, and at 200 pF they fall
below 45 degrees, failing the phase-margin row. The range stated here holds
for a resistive load.

=============================== ================= ================= =================
Phase margin (deg)              typical           slow_cold         fast_hot
=============================== ================= ================= =================
No load, 200 pF / 1 nF          67.2 / 62.7       63.8 / 66.3       70.0 / 58.4
5 mA in 240 ohm, 200 pF / 1 nF  50.9 / 70.9       48.5 / 68.7       56.8 / 69.8
=============================== ================= ================= =================

The wake-up is run at 300 pF and at 1 nF, where the tail's ceiling holds the
ramp at 8 uA over Cc and the input draws its peak current while the output
charges (row wake_overshoot_1nf, section 6). The load step has been run at
300 pF only. With a fixed excess charge the release peak grows as 1/Cout, so
at 200 pF the release peaks may come closer to 1.30 V than the table of
section 5.2 shows. Until those runs are made, the range in which every row
is shown to hold is 300 pF for the load-step rows, 300 pF to 1 nF for the
wake-up and 200 pF to 1 nF for the phase margin with a resistive load.

6. Electrical characteristics
-----------------------------

The tables of this section are generated by ``make tables``
(``talvo/datasheet.py``) from the report and values of a sign-off run, whose
command and commit stand in their first lines. Each gives the worst figure
that signoff reports for a row over the corners (the lowest and highest
figure for a row bounded on both sides), where it was read, from which
netlist, and the status that signoff gave the row. In the transistor runs the
bias and the amplifier are simulated from their extracted layouts
(capacitance only), and the pass device and the power-good block from their
schematics with junction areas and estimated wire loads. Model rows come from
the Verilog-A model, and the sequencer's rows from Icarus and OpenROAD. A row
that signoff holds open under ``signoff/pending`` and that has no figure is
printed as not measured with its reason.

The rows of the specification, from ``signoff run signoff/talvo.toml``, are
given in the next table.

.. include:: tables/talvo_limits.rst

The project's own rows, from the same run, are given in the next table. The
supply-rejection rows are a stretch aim of 30 dB at 1.8 V input.

.. include:: tables/talvo.rst

The drawn blocks are held to rows of their own in ``signoff run
signoff/talvo_core.toml``, given in the next table.

.. include:: tables/talvo_core.rst

7. Typical curves
-----------------

The curves below are made by ``make plots`` (``talvo/plots.py``) at the
typical corner. The transistor curves come from ``signoff sim`` runs of the
sign-off testbenches with the extracted bias and amplifier and the schematic
pass device and power-good block, and the keyed-rail record and the dashed
rejection curves from the Verilog-A model. Each title names its corner and
source. The curves and the model records (Talvo model records, section 1)
were made by ``make plots`` at commit 06e4db3, on the design that this
datasheet describes, with the model fitted at typical by that commit's model
bench.

.. image:: plots/loadstep.png

.. image:: plots/linestep.png

.. image:: plots/wake.png

.. image:: plots/loop_gain.png

With no load the loop gain, opened at the pass gate, starts at -180 degrees,
and its phase rises to -107 degrees at 10 kHz. Its curve encircles -1 once
counter-clockwise, and the closed loop settles in every transient bench, so
the opened loop has one pole in the right half-plane. The phase margin is
read at the last 0 dB crossing: 74.9 degrees at 1.75 MHz with no load and
56.6 degrees at 20.2 MHz at 5 mA in 240 ohm (stability bench of ``make
plots`` at commit 06e4db3, typical, extracted bias and amplifier).

The supply rejection from the transistors and from the model is shown below
on the same axes.

.. image:: plots/psr.png

The model's 200-symbol record of the keyed rail (10% ASK at 106 kbit/s) is
shown below.

.. image:: plots/keyed_rail.png

8. Model
--------

``model/talvo_ldo.va`` models the regulator for OpenVAF with the structure
that makes its loop: the input pair's transconductance into a folding node,
Cc from VOUT into that node, the gate node with its capacitance to VIN (the
supply path) and to VOUT, a slew current, the pass device as a large-signal
current of its source-gate and source-drain voltages, and the quiescent
current. The amplifier's currents, transconductances and output conductances
follow a replica of the pass device on the amplifier's output, by a share
that runs from a floor to 1 at the fit's 5 mA point with a knee of fitted
sharpness. The share is fitted to the amplifier's output-current swing with
the gate and the output held, at 13 pass currents from 10 uA to 5.5 mA, and
the quiescent current's adaptive part to the input current at no load and at
0.5 mA. Its parameters come from block simulations that the model testbench
runs at each corner (``python3 -m talvo.modelbench``).

The rows ``model_agreement``, ``model_supply_rejection_stretch`` and
``model_psr_agreement`` of section 6 come from the model, as do the
keyed-rail record and the dashed rejection curves of section 7. The model's
figures at each corner, from the model bench of the sign-off run of commit
257a1f9 (``signoff run signoff/talvo.toml``, bias and amplifier extracted),
are given in the next table. The transistor columns come from the same bench,
which steps and sweeps the closed regulator at 1.8 V input.

========== ==================== ========= =================== ========= ================
Corner     Undershoot (mV),     Error (%) Rejection at 1 MHz  Diff.     Model phase
           model / transistors            (dB), model /       (dB)      margin (deg),
                                          transistors                   0 / 5 mA
========== ==================== ========= =================== ========= ================
typical    97.6 / 96.8          0.83      29.92 / 29.39       0.53      65.2 / 55.8
slow_cold  87.1 / 86.7          0.39      30.45 / 30.69       0.24      62.4 / 50.5
fast_hot   102.6 / 106.1        3.28      26.71 / 27.45       0.73      66.6 / 61.4
========== ==================== ========= =================== ========= ================

The fitted pass-device current stays within 0.57% of its DC sweep at every
corner, and the adaptive share within 9.8% of the measured swing. The share
with no load is 0.21 to 0.24. The rejection at 1 MHz is a
near-cancellation of the supply paths through the pass gate and the bias
nodes, so it is the figure that the model follows least closely. At 1 kHz
the model reads 65.4 and 60.2 dB with no load at typical and slow_cold
against the transistors' 77.0 and 75.1 dB, and only 21.4 dB at fast_hot
against 82.1 dB (model bench of commit f83ea5d), which no row holds yet. The model's
low-frequency supply path is therefore not to be used at fast_hot.

9. Sequencer
------------

talvo_seq runs from VOUT and is held in reset by rst_n until pg first rises.
It samples pg on every rising CLK edge. Its registers are given in the next
table.

========== ====== =====================================================
Register   Reset  Next state
========== ====== =====================================================
pg_s       0      pg
count      0      0 when pg_s is 0, else count + 1 saturating at 8
ready      0      1 when the next count is 8 and pg is 1; 0 when pg_s
                  and pg are both 0; else held
========== ====== =====================================================

Its self-checking testbench and the reset test from unknown and wrong
power-up states run in Icarus (``make logic``). The sequencer goes through
the kit's stock OpenROAD flow (``make flow``) at the slow and fast corners
with a 5% derate. The flow's figures, from ``make flow`` in the sign-off run
of commit 9c2fdaf (bench ``flow``), are given in the next table.

=========================================== =====================
Figure                                      Value
=========================================== =====================
Standard cells                              30 (515 um2)
Die                                         100 x 100 um
Routing and design-rule violations          0
Worst setup slack, slow corner              799.30 ns
Worst hold slack, slow corner               0.440 ns
Worst setup slack, fast corner              799.71 ns
Worst hold slack, fast corner               0.183 ns
=========================================== =====================

The violations count the router's DRC, antenna, unrouted-net and final slew,
capacitance and fanout violations, and KLayout's DRC markers except its
global and 800 um window density rules, which a 100 um block cannot meet on
its own and which are judged on the chip after fill.

The routed sequencer is shown below (``make flow-png``).

.. image:: plots/talvo_seq_layout.png

10. Drawn core
--------------

The bias and the error amplifier are drawn by ``layout/core.tcl`` in Magic
from the kit's device generators. The amplifier's input pair is
common-centroid (ABBA over BAAB) with dummies in its own guarded n-well, and
its sinks, cascodes and load are interdigitated with dummies. The release
clamp stands in rows of its own beside the nets' metal4 columns, because
drawn at the far end of the rows its wiring delayed it by about 30 ns and it
no longer held the release peak. Both blocks
pass the kit's DRC deck with no error and match their schematics in LVS, in
the run ``signoff run signoff/talvo_core.toml``, whose rows are given in
section 6. Their layouts, made by ``make layout-png``, are shown below.

.. image:: plots/talvo_bias_layout.png

.. image:: plots/talvo_ea_layout.png

11. Test conditions
-------------------

Every bench drives the pins through the source impedances in the next table.

===== ==========================================================
Pin   Bench source
===== ==========================================================
VIN   source through 1 ohm into 200 pF of rectifier storage
EN    VIN-level source through 1 kohm, 10 ns edges
VREF  0.6 V through 10 kohm
CLK   1.2 V, 1 MHz pulse through 1 kohm, 10 ns edges
VOUT  300 pF of cap_cmim. 5 mA is drawn through 240 ohm in the
      stability, supply-rejection, line-step, wake-up, brown-out,
      short and top-level benches, and by a current sink in the
      regulation and load-step benches and the model bench's load
      step.
READY sg13g2_buf_1 from VOUT into 20 fF
===== ==========================================================

Every simulation carries a 1 Tohm shunt on each node (ngspice's rshunt), which
cured solver stalls with the extracted core and moves no figure by more than
0.2 mV. The sequencer runs in Icarus through ngspice's d_cosim with ideal
bridges at its three inputs and its output, which is the only ideal element in the
top-level benches. The transient benches start from zero with VIN ramped up
in 0.2 us, because the power-down operating point can fail at slow_cold. The
stability bench breaks the loop at the pass gate with Middlebrook's voltage
and current injections and reads the margin at the last 0 dB crossing.

12. Open items
--------------

The tables of section 6 come from the sign-off run of commit 442cc1f and
the figures of sections 5 and 8 from that of commit 257a1f9, both on a clean
clone. The two runs gave the same tables and SIGNOFF PASS for both
configurations: every row of the specification and every project row is met
at every corner. The supply-rejection stretch aim of 35 dB at 1 MHz
and 25 dB from 100 Hz to 10 MHz at 1.8 V is missed: 27.45 dB at 1 MHz
(fast_hot) and 22.91 dB at the worst point (slow_cold). With no load the
amplifier sits at its floor, so the gate follows the input less closely at
1 MHz than at 5 mA, and the loop's peaking near its crossover and the pass
device's gds against the output capacitor at 10 MHz set the worst points.
The model's own rejection at 1 MHz reads 26.71 dB at fast_hot and 29.92 dB
at typical against its 30 dB stretch row, and its rejection below 10 kHz
is not yet fitted (section 8).

The corner crossings were run before bgood's low-input hold was added and
were not run again as a whole, apart from the startup, wake-up and short
benches at single crossings (sections 5 and 5.3). The load step and the short
at 200 pF and 1 nF and the wake-up at 200 pF were not run (section 5.4).
The sequencer flow's figures exclude KLayout's density rules (section 9).
Noise was not simulated. The whole CI run of commit 442cc1f on a clean
clone took 28 min 43 s on 8 cores, against 48 min 49 s for commit 257a1f9
with the same benches; the later run's CPU time was not measured.
