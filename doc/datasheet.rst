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
drive). Cascode compensation keeps the loop fast for load steps.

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

2. Pins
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

3. Blocks
---------

The blocks and their input currents at typical are given in the next table.
The bias current is from the startup bench (extracted bias) and the divider's
from its 8 kohm at 1.2 V. The amplifier and the power-good block share the
rest of the quiescent current that the iq bench measures with no load
(section 5).

=========== ============================================================ ===========
Block       Function                                                     VIN current
=========== ============================================================ ===========
talvo_bias  5 uA beta multiplier in rppd with start-up and cascoded K    13.6 uA
            devices, EN inverter, headroom-checked bias-good flag,
            power-down switches (drawn, 13,302 um2)
talvo_ea    PMOS-input folded cascode with rppd-degenerated sinks and    about 69 uA
            load, VIN-referenced PMOS cascode load, 3.6 pF cascode       with
            compensation to VOUT, 0.45 pF VIN feed-forward (drawn,       talvo_pg
            50,609 um2)
talvo_pass  600/0.4 um PMOS pass device, 8 kohm rppd divider with        150 uA
            taps fb, pg_rise and pg_fall
talvo_pg    comparator of VREF against the tap its output selects,       see above
            reset-dominant arm latch, VOUT-powered outputs
talvo_seq   wake-up sequencer (SystemVerilog), VOUT domain               from VOUT
=========== ============================================================ ===========

The drawn blocks pass the kit's DRC deck with no error and match their
schematics in LVS, in the run ``signoff run signoff/talvo_core.toml``, which
also holds each drawn block to a row of its own (section 5). Their layouts
are shown below.

.. image:: plots/talvo_bias_layout.png

.. image:: plots/talvo_ea_layout.png

4. Operation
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

The sequencer registers are given in the next table.

========== ====== =====================================================
Register   Reset  Next state
========== ====== =====================================================
pg_s       0      pg
count      0      0 when pg_s is 0, else count + 1 saturating at 8
ready      0      1 when the next count is 8 and pg is 1; 0 when pg_s
                  and pg are both 0; else held
========== ====== =====================================================

5. Electrical characteristics
-----------------------------

The next table gives the worst figure of each row of the specification over
the corners typical (tt, 27 C, 2.4 V), slow_cold (ss, -40 C, 1.8 V, resistors
and capacitors wcs) and fast_hot (ff, 85 C, 3.0 V, bcs), in the run
``signoff run signoff/talvo.toml`` (verdict SIGNOFF OPEN). In that run the bias
and the amplifier are simulated from their extracted layouts, and the pass
device and the power-good block from their schematics with junction areas and
estimated wire loads.

================================================ ================== ============ =================== =========
Parameter                                        Limit              Worst        Where               Status
================================================ ================== ============ =================== =========
Output voltage, 0 to 5 mA, VIN 1.8/2.4/3.0 V,    1.164 to 1.236 V   1.1950 to    fast_hot, 1.8 V,    met
30 mismatch samples                                                 1.2074 V     samples 26 and 22
Output with sequencer after wake-up, 5 mA        1.164 to 1.236 V   1.1996 V     slow_cold           met
Load-step undershoot, 0.5 to 5 mA, VIN 1.8 V     at most 200 mV     90.5 mV      fast_hot            met
Load-step undershoot (stretch)                   at most 120 mV     90.5 mV      fast_hot            met
Load-step settling to 1%                         at most 1 us       0.35 us      slow_cold           met
READY falls over load steps, four clock phases   0                  0            all                 met
Phase margin at no load                          at least 45 deg    62.2 deg     fast_hot            met
Phase margin at 5 mA                             at least 45 deg    50.5 deg     slow_cold           met
Line step 1.8 to 2.4 V, 5 mA                     at most 80 mV      14.3 mV      slow_cold           met
READY falls over line steps, four clock phases   0                  0            all                 met
Wake-up settling to 2%                           at most 5 us       3.63 us      slow_cold, 5 mA     met
Wake-up to READY                                 at most 15 us      12.01 us     slow_cold           met
Wake-up overshoot                                below 1.30 V       1.203 V      fast_hot, no load   met
Bias start-up current ratio                      at least 0.9       1.00         all                 met
Quiescent current                                at most 350 uA     232.3 uA     typical             met
Power-down current                               at most 2 uA       0.020 uA     fast_hot            met
Sequencer testbench failures (Icarus)            0                  0                                met
Unknown outputs after reset (Icarus)             0                  0                                met
================================================ ================== ============ =================== =========

The model rows (agreement with the transistors, supply rejection from the
model) and the sequencer's OpenROAD rows (routing, slack) have no bench yet.

The project's own rows, from the same run, are given in the next table.

================================================ ================== ============ =================== =========
Parameter                                        Limit              Worst        Where               Status
================================================ ================== ============ =================== =========
Power-good rising threshold, 30 samples          1.13 to 1.15 V     1.1338 to    fast_hot,           met
                                                                    1.1473 V     slow_cold
Power-good falling threshold, 30 samples         1.09 to 1.11 V     1.0935 to    slow_cold,          met
                                                                    1.1058 V     fast_hot
Power-good delay at 5 mV overdrive               at most 0.2 us     0.159 us     slow_cold           met
Output peak after a 5 to 0.5 mA release          below 1.30 V       1.2993 V     fast_hot            met
Longest pg low pulse over the load steps         at most 0.8 us     0            all                 met
Longest pg low pulse over the line steps         at most 0.8 us     0            all                 met
READY early on a 20 us input ramp                0                  0            all                 met
Output peak on the input ramp                    below 1.30 V       1.201 V      fast_hot            met
READY high after 6 us at VIN 1.15 V              0                  0            all                 met
READY back after the sag                         1                  1            all                 met
EN fall to READY low                             at most 0.2 us     0.011 us     slow_cold           met
Reference share when bgood rises on a slow       at least 0.9       0.0000039    slow_cold           missed
input ramp
enb over VIN with EN low                         at least 0.95      1.00         fast_hot            met
READY high after the whole-circuit run           at least 0.6 V     1.1996 V     slow_cold           met
Reset test from a wrong power-up state (Icarus)  0                  0                                met
Supply rejection at 1 kHz, VIN 1.8 V (stretch)   at least 30 dB     71.4 dB      fast_hot            met
Supply rejection at 100 kHz (stretch)            at least 30 dB     46.0 dB      slow_cold           met
Supply rejection at 1 MHz (stretch)              at least 30 dB     29.9 dB      fast_hot            missed
Worst supply rejection, 100 Hz to 10 MHz         at least 30 dB     22.9 dB      slow_cold           missed
(stretch)
================================================ ================== ============ =================== =========

The bias-good row is missed on the extracted bias at slow_cold. Below about
1.0 V of input, before the reference starts, every device of bgood's gate is
below threshold and bgood floats up to half the input. It falls as soon as
the bias starts and rises again at 1.51 V with the reference settled. The
figure reads the first moment bgood stands above half the input, so it
counts the float. A low-input hold on bgood is not yet built, and the row
stands in ``signoff/pending``.

The drawn blocks are held to rows of their own in ``signoff run
signoff/talvo_core.toml`` (extracted), given in the next table.

================================================ ================== ============ =================== =========
Parameter                                        Limit              Worst        Where               Status
================================================ ================== ============ =================== =========
Bias reference current into a P unit             3.0 to 8.0 uA      3.56 to      slow_cold,          met
                                                                    6.89 uA      fast_hot
bgood over VIN at the end of the run             at least 0.9       1.00         all                 met
Amplifier DC gain, fb to gate                    at least 55 dB     64.3 dB      slow_cold           met
================================================ ================== ============ =================== =========

6. Typical curves
-----------------

The curves below are from the typical corner with the drawn core in place,
made by ``make plots`` (``talvo/plots.py``). At 1.8 V the load step dips the
output by 83 mV, it settles within 1% in 0.32 us, and each release peaks at
1.291 V. The loop crosses 0 dB at 3.9 MHz with 63.9 degrees of margin at no
load.

.. image:: plots/loadstep.png

.. image:: plots/wake.png

.. image:: plots/loop_gain.png

7. Test conditions
------------------

Every bench drives the pins through the source impedances in the next table.

===== ==========================================================
Pin   Bench source
===== ==========================================================
VIN   source through 1 ohm into 200 pF of rectifier storage
EN    VIN-level source through 1 kohm, 10 ns edges
VREF  0.6 V through 10 kohm
CLK   1.2 V, 1 MHz pulse through 1 kohm, 10 ns edges
VOUT  300 pF of cap_cmim, resistor or current-sink load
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

8. Open items
-------------

The Verilog-A model, its agreement row and its supply-rejection record, the
sequencer's OpenROAD flow, the model's planted fault, and the arm-latch
state on the input ramp are not built yet. bgood's low-input float misses
its row at slow_cold (section 5). The supply rejection misses its 30 dB
stretch aim at 1 MHz at fast_hot by 0.14 dB and over the whole sweep, where
the pass device's gds against the output capacitor (at 10 MHz) and the
loop's peaking near its crossover set the worst points. Every open item is
listed with its reason in ``signoff/pending``.
