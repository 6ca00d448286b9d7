Talvo design review
===================

1. Scope
--------

The plan of the regulator was reviewed before any circuit was drawn, with
only the specification and the plan to hand. Each finding below
comes with the case that fails, its severity, the fix taken into the design and
the test or run that shows the fix. A test marked *open* does not exist yet.
Cases C-1 and C-2 came from a second reading of the plan and were checked
against the built design.

2. Findings
-----------

The findings and their coverage are listed in the next table.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR-1
     - A model with one amplifier gain and two poles on VREF minus fb misses
       the fast path through Cc, so its load-step undershoot lands 2 to 10
       times off the transistors'.
     - serious
     - The model is built from the loop's parts (input gm into the folding
       node, Cc from VOUT, gate node with Cgs to VIN and Cgd to VOUT, slew,
       large-signal pass device).
     - model bench at three corners (model_agreement, 2.0 to 2.7% in the
       run of commit 9c2fdaf). The bench also prints the model-only loop's
       phase margins, within 2 degrees of the transistors', and the pass
       fit's error against its DC sweep (0.34 to 0.38%), which no row
       gates. tests/test_model.py fits a known square law and a loop of
       known parameters back.
   * - DR-2
     - With 40 uA of divider current the no-load phase margin is about 23
       degrees at typical and below 45 degrees at fast_hot.
     - serious
     - Divider of 12 kohm (100 uA), crossover of 2.5 to 4 MHz held below 0.35
       of the output pole pair, pass device at the minimum hv length.
     - stability bench, pm_0ma_deg at three corners, with the pass gm and
       gate capacitance printed.
   * - DR-3
     - At 5 mA the cascode's filtering of the Cc current leaves a lightly
       damped pole pair, and the loop gain crosses 0 dB a second time near
       20 MHz with about 19 degrees of margin. A break at fb hides it.
     - serious
     - Cascode gm at least twice the input gm, loop broken at the pass gate,
       margin read at the last 0 dB crossing.
     - stability bench, pm_5ma_deg at three corners; measurement test with a
       loop gain that crosses 0 dB three times.
   * - DR-4
     - Nothing drove enb, so the enb-gated pull-downs floated in power-down.
     - serious
     - talvo_bias contains the EN inverter that drives enb.
     - powerdown bench at fast_hot, row powerdown_enb.
   * - DR-5
     - READY cleared one clock after the second low read of pg.
     - serious
     - READY clears at the edge where pg_s and pg are both low.
     - Icarus testbench (sequencer_bench): pg low across exactly two edges
       and at one edge only, at five clock phases, plus 400 random moves
       against a reference; co-simulated steps (ready_falls).
   * - DR-6
     - A load-step undershoot of 56.5 mV at the lowest output trips pg, whose
       low pulse of about 1.2 us is read twice by some clock phases.
     - major
     - Undershoot target 50 mV, line-step target 40 mV, thresholds within
       10 mV, comparator delay below 0.2 us, pg pulse below 0.8 us.
     - loadstep and linestep at four clock phases printing pg_low_us and
       ready_falls; pgthresh bench; the worst-offset run of the crossings
       document (loadstep and linestep at slow_cold with the samples of the
       largest output error and the highest falling threshold).
   * - DR-7
     - On a slow input ramp with EN tied high, the arm latch and the
       sequencer could power up set, holding READY high below 1.14 V.
     - serious
     - bgood from talvo_bias, arm latch reset while EN or bgood is low, pg
       and the pass gate held until bgood, VIN-level pull-downs on pg and
       rst_n.
     - ramp bench at three corners (ready_early, vout_peak_v), with the
       sequencer waking in its worst state unless held in reset; Icarus
       reset test from unknown and from ready = 1, count = 8
       (sequencer_wrong_state_reset). The latch cannot hold a state at
       VIN = 0, so a bench current of 2 uA sets it while the input passes
       0.25 to 0.5 V, and the project row ramp_latch_forced (0.3 V) shows it
       set as the kick ends.
   * - DR-8
     - CI time counted per row came to about 120 to 135 CPU minutes.
     - minor
     - signoff runs each bench once per corner and condition.
     - whole CI run of commit 9c2fdaf: 38 min 10 s on 8 cores, 273 CPU
       minutes, of which the regulation bench's 270 runs take about 170.
   * - DR-9
     - The analog configuration of the drawn core was said to fail its lock
       check.
     - none
     - Not a fault, since only the models configuration carries locked rows.
     - signoff run of the core configuration (talvo_core), which includes no
       locked limits file and passes.
   * - C-1
     - No bench measured the power-good thresholds or made pg fall, so a
       comparator that falls at 0.90 V, or a rising threshold lifted above
       the lowest output by offset, passed every row.
     - major
     - A bench sweeps VOUT slowly down and up across the real divider, with
       project rows for both thresholds and the delay.
     - pgthresh bench at three corners, each with 30 mismatch samples
       (pg_rising_threshold, pg_falling_threshold, pg_delay); brownout bench
       with a 6 us input sag and an EN fall (brownout_ready_clears,
       brownout_ready_returns, enable_ready_clear). All are met on the
       schematic, the thresholds at every corner with 30 mismatch samples.
   * - C-2
     - pg high from just before edge 1 to just after edge 8 raised READY at
       edge 9 from the stale pg_s, for one clock on a bad supply.
     - serious
     - READY is set only where the next count is 8 and pg is also high at
       that edge.
     - Icarus testbench case with pg high from just before edge 1 to just
       after edge 8 (sequencer_bench), and the planted fault that restores
       the old set condition.

3. Review of the first circuit
------------------------------

The netlists and runs of the first circuit were read against the plan
before the amplifier and bias were drawn. The findings and their coverage
are listed in the next table. R-1, R-2, R-4 and R-5 were binding, and R-3 and
R-6 were aims for the same amplifier pass.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R-1
     - The folding sinks had 3.7 times the input pair's gm and the PMOS load
       7.5 times, so their threshold mismatch set the offset. VOUT had a
       sigma of 18 mV over 30 samples and fell to 1.1489 V.
     - serious
     - Sinks of 80/4 um over 0.2 V of rppd, load over 0.12 V of rppd, local
       replica cascode biases with decoupling, a 10 uA tail. With the drawn
       core the settled outputs of each corner spread with a sigma of 2.3 to
       2.6 mV, from 1.1950 to 1.2074 V.
     - regulation bench, output_voltage at three corners, three inputs and
       30 samples.
   * - R-2
     - The regulation bench read the output while the load ramped, and at
       light load the inductive output impedance added 8.7 mV of lag to a
       static row.
     - major
     - The bench holds 0, 1, 2.5 and 5 mA in turn and reads each load only
       once it has stopped moving.
     - regulation bench; old and new figure at typical in the failure notes.
   * - R-3
     - VOUT rose to 1.32 V on each 5 to 0.5 mA release at typical, 1.33 V at
       fast_hot, and no row read it.
     - major
     - A 10 uA tail and Cc of 3.6 pF. Eight sizings were tried on the
       schematic (Cc of 2 to 4 pF, tail of 5 to 10 uA), where 2.7 pF gave a
       peak of 1.296 V. The drawn core's wiring added about 10 mV, and three
       attempts on the extracted core gave 1.3145 V (Cc 2.7 pF), 1.3148 V
       (the same with 0.45 pF of feed-forward) and 1.3055 V (Cc 3.2 pF)
       before 3.6 pF gave 1.2993 V at fast_hot. The price is the 5 mA phase
       margin, 50.5 degrees at slow_cold against the 55-degree design
       target.
     - loadstep bench, project row load_release_peak (1.30 V) at every
       corner, on the extracted core.
   * - R-4
     - bgood had no input headroom condition, so on a slow ramp it rose at 38
       to 83% of the settled reference current. The pcas and ncas outputs
       drove nothing and cost current.
     - major
     - A headroom canary copies the degenerated branch of the beta
       multiplier, and the K devices got a cascode. The pcas branch and the
       old share were removed, and ncas is an internal node.
     - startup bench, project row bgood_on_ramp (0.9) at every corner. Met
       on the schematic at every corner with 30 samples. On the extracted
       bias at slow_cold bgood floated to half the input below 1.0 V, before
       the reference started. A low-input hold on bgood (a long NMOS with
       its gate on VIN) now keeps it low there, and the row is met on the
       extracted bias at every corner.
   * - R-5
     - The stability bench's operating point at slow_cold came from
       ngspice's transient fallback, and the AC results rest on it.
     - minor
     - Nodesets and iteration options do not change that. The deck runs 3
       us of transient from each point and stops where VOUT or the gate
       moves by more than 0.1 mV.
     - stability and psr benches, op_drift check at every corner.
   * - R-6
     - The closed loop rejected 22.9 dB at 1 MHz (typical, 1.8 V, 5 mA).
       The pass device's gds and the gate capacitance not tied to VIN each
       feed about 0.7 mS per volt of ripple, and the amplifier's own input
       pins add about 11 mV per volt.
     - major
     - A cap_cmim from VIN into the output-side folding node lifts the gate
       with VIN. On the schematic 0.25 pF gave 37.8 dB at worst, but the
       drawn core's wiring adds about 70 fF from the gate to gnd and left
       28 dB, so it is 0.45 pF. More loop gain gave 26 dB, and longer pass
       devices lost rejection and margin. At 10 MHz and 5 mA the floor is
       the pass device's gds against the output capacitor, and near the
       crossover at no load the loop's own peaking sets the worst point, so
       the sweep's lowest figure stays below 30 dB.
     - psr bench, stretch rows at 1 kHz, 100 kHz, 1 MHz and the worst over
       100 Hz to 10 MHz, at every corner and 1.8 V, on the extracted core.

4. Review of the protection plan
--------------------------------

The plan's protection and margin work (release clamp, output current limit,
output-capacitor range, the whole macro drawn) was reviewed in the same way
before any of it was built. The findings and their coverage are listed in the
next table.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR-10
     - With the limit in place, removing an output short lets the limit
       current charge 300 pF at up to 67 mV/ns before the gate moves, which
       scaled from the 5 to 0 mA release reaches about 1.37 V at 8 mA and
       1.7 V at 20 mA.
     - serious
     - The output returns through the soft start: while it is held low the
       amplifier saturates, and as it rises Cc throttles the gate as at
       wake-up.
     - short bench at every corner, project row short_release_peak
       (1.1981 to 1.1998 V, sign-off run of commit 5994df6). The same case at 200 pF is not yet run.
   * - DR-11
     - The sequencer runs from VOUT and loses its state when VOUT collapses,
       while the arm latch stays set, so rst_n returns with VOUT as a
       released reset.
     - major
     - A detector in the VIN domain resets the arm latch when VOUT falls
       below about 0.7 V.
     - short bench with the sequencer waking in its worst state whenever
       VOUT returns while rst_n is high, project row short_restart
       (9 clocks at every corner, sign-off run of commit 5994df6).
   * - DR-12
     - A release clamp switched by a comparator leaves a discharge tail,
       since each nanosecond a 5 mA shunt stays on takes 16.7 mV off 300 pF.
       A gate boost that turns the pass device off lets VOUT fall at
       2 mV/ns.
     - major
     - The clamp is proportional. Above 1.26 V it sinks current from f1 in
       proportion to the overshoot, drawn from a replica of the pass
       device, so it fades as the pass device turns off. A third of the
       replica current is subtracted first, so the clamp is off at the
       regulation point.
     - loadstep bench with a release to no load, project rows
       release_to_zero_peak (1.30 V), release_lowest (1.11 V) and
       load_release_peak, at every corner on the extracted core (runs of
       commit d105600). The release peaks read 1.2605 to 1.2878 V to no
       load and 1.2458 to 1.2734 V to 0.5 mA, against 1.3044 to 1.3253 V
       and up to 1.2993 V on the extracted core of commit c35d87b, and the
       lowest output 1.1983 V. With 30 samples at fast_hot they read 1.2540 to 1.2950 V
       and 1.2336 to 1.2770 V, and the lowest output 1.1838 V. With the
       adaptive amplifier drawn they read 1.2553 to 1.3101 V to no load
       (missed at slow_cold) and 1.2489 to 1.2894 V to 0.5 mA, and the
       lowest output 1.1684 V (sign-off run of commit f83ea5d). With the
       clamp redrawn over its resistors (commit 58ab00f) the 30 samples at
       fast_hot read 1.2330 to 1.2781 V to no load and 1.2208 to 1.2558 V
       to 0.5 mA, and the lowest output 1.1799 V (``loadstep --corner
       fast_hot --samples 30``, commit 4617b36); at the three corners they
       read 1.2437 to 1.2877 V to no load and 1.2388 to 1.2699 V to 0.5 mA,
       and the lowest output 1.1874 V (sign-off run of commit 257a1f9).
   * - DR-13
     - The output-capacitor range rested on phase margin alone, and the
       no-load margin with 1 nF fell to 42.6 degrees at fast_hot (stability
       bench, extracted core, commit 33d4ae0).
     - major
     - Divider current 200 uA and input tail 8 uA, later a 44 uA divider
       with an amplifier whose no-load floor keeps the crossover low (DR-18
       to DR-21). The load-step runs at both ends of the range stay outside
       CI, and the wake-up at 1 nF is a CI row (wake_overshoot_1nf).
     - stability bench at 200 pF and 1 nF (phase_margin_range_0ma,
       phase_margin_range_5ma). Worst 48.7 degrees (1 nF, no load,
       fast_hot) and 47.4 degrees (200 pF, 5 mA, slow_cold) on the
       extracted core, run of commit f73d905. The load-step and wake-up
       runs at 200 pF and 1 nF were not made.
   * - DR-14
     - A divider of 16 equal units plus tap segments cannot give the taps
       with one unit throughout.
     - minor
     - One unit throughout with taps at unit boundaries: 112 units in the
       schematic (DR-20), drawn with the pass device.
     - open: LVS of the drawn pass device and the pg threshold rows.
   * - DR-15
     - The limit's extremes lie at ff, -40 C with high resistance and ss,
       85 C with low resistance, which no sign-off corner reaches.
     - minor
     - Both crossings join the crossings run, and the limit's threshold
       takes an NMOS threshold against the reference share, which leans the
       other way with temperature.
     - short bench at both crossings, outside CI (10.22 and 10.05 mA at 1.8 and 3.0 V at ff, -40 C with resistors wcs, 17.04 mA at 3.0 V at ss, 85 C with resistors bcs, where the regulator does not wake at 1.8 V; schematic, commit 3d3f898).
   * - DR-16
     - The divider current was given as 100 uA in one part of the plan and
       150 uA in another.
     - minor
     - The plan states the divider's current and why it was raised.
     - none needed
   * - DR-17
     - CI cannot reach 30 minutes at 263 CPU minutes, before two more blocks
       are drawn.
     - minor
     - Regulation figures from settled points, and a CPU figure for every
       new bench.
     - open: the fix is not built. The whole CI run of commit 5994df6
       took 45 min 39 s on 8 cores and 315 CPU minutes, of which the
       regulation bench takes about 159 over its 270 runs; that of commit
       442cc1f, with the same benches as 257a1f9 (48 min 49 s), took
       28 min 43 s, its CPU time not measured.

5. Third review
---------------

The landed design was run and its files read once more. The findings and
their coverage are listed in the next table.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R-7
     - ``make typical`` on a fresh clone stopped with "there is no file
       build/layout/talvo_bias.gds", because the target built the sequencer
       but not the drawn core that the configuration simulates.
     - minor
     - ``make typical`` and the crossing runs build the layout first.
     - ``make typical`` on a fresh clone with an empty HOME (exit 0 in
       about 1 minute; function_typical, function and top_ready met at
       1.1998 V).
   * - R-8
     - At 1.8 V the 5 to 0.5 mA release peaked at 1.2902 to 1.3007 V over 30
       samples at fast_hot, and a release to no load at 1.3044 V
       (slow_cold), 1.3148 V (typical) and 1.3253 V (fast_hot), above the
       1.30 V that the specification sets at wake-up.
     - major
     - The proportional release clamp of DR-12, aimed at 1.28 V.
     - loadstep bench at every corner (release_to_zero_peak 1.2437 to 1.2877 V, load_release_peak 1.2388 to
       1.2699 V, release_lowest 1.1874 V at worst, sign-off run of commit
       257a1f9), and its 30 samples at
       fast_hot (1.2208 to 1.2558 V to 0.5 mA and 1.2330 to 1.2781 V to no
       load, lowest output 1.1799 V, adaptive amplifier with the redrawn
       clamp, commit 4617b36; 1.2336 to 1.2770 V and 1.2540 to 1.2950 V
       with the fixed amplifier, commit d105600).
   * - R-10
     - The README's generated results block named a temporary folder of the
       machine that made the run.
     - minor
     - Generated pages name the command and the commit of a run, and give
       project paths relative to the project's root.
     - tests/test_rst.py and the header test of tests/test_datasheet.py.
   * - R-13
     - The datasheet and crossings code compared figures with limits in
       their own code, beside the status that signoff gives every row.
     - minor
     - Both take each row's status and worst figure from signoff's output:
       the spec items, notes and figures of report.json with values.csv for
       the datasheet, and the printed row lines of ``signoff sim`` for the
       crossings. The own judging and its tests are gone.
     - tests/test_datasheet.py and tests/test_crossings.py, which read
       statuses from cut-down signoff outputs and fail on a missing or
       garbled one.

6. Review of the quiescent and headroom step
--------------------------------------------

The load-adaptive amplifier, the smaller divider and the mended headroom
check were reviewed as a plan against the landed netlists before they were
built. The findings and their coverage are listed in the next table.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR-18
     - During a short fb is near 0, so the amplifier's net pull-down on the
       gate equals its tail. An unbounded tail of I_pass / N raises the
       current limit by 1 / (1 - 30/N), past 20 mA.
     - serious
     - The replica's current reaches the tail and the sink diode through
       xmtl and xmsl, PMOS devices on pbias in series with the replica,
       which cap the tail at 8 uA and the sinks at 25 uA, the fixed
       amplifier's currents.
     - short bench at 1.8 and 3.0 V at the three corners (short_current),
       and at ff, -40 C, wcs (10.05 and 9.88 mA) and ss, 85 C, bcs (15.88
       and 16.66 mA) outside CI (schematic, commit 896a029).
   * - DR-19
     - On the wake ramp the slope is I_tail / Cc while the pass device
       carries Cout dVOUT/dt, so a tail that follows the pass current runs
       away at 1 nF until the limiter holds the gate.
     - serious
     - The same ceiling bounds the ramp at 8 uA / Cc.
     - wake rows at 300 pF and the project row wake_overshoot_1nf at 1 nF
       with both loads at every corner, which prints the peak input
       current.
   * - DR-20
     - Forty-two equal divider units put the power-good thresholds at
       1.1455 and 1.0957 V, and the rising one outside its row over 30
       samples.
     - major
     - 112 units of 244 ohm (2 x 1.6 um), fb at 56, the rising tap at 59
       (1.1390 V), the falling tap at 61 (1.1016 V) and the clamp tap at
       53 (1.268 V), already in the schematic. The divider is drawn with
       the pass device, in the whole-macro step.
     - pg_rising_threshold and pg_falling_threshold with 30 samples at
       every corner in CI on the schematic divider. Open: LVS of the drawn
       talvo_pass.
   * - DR-21
     - The canary's extra drop of 235 kohm times a quarter of the reference
       current is 0.374 V at ss, 85 C, bcs, so bgood rises only at 1.80 to
       1.85 V there.
     - major
     - A 15-segment drop (0.168 V at ss, 85 C, bcs). The core itself
       reached 0.9 of its current only at 1.61 V there, so it also changed:
       Rc of 5 segments and a cascode of four 8/2 um devices, which let it
       settle about 0.08 V lower. The canary's and comparator's N devices
       went to 6/24 um to cut the trip spread.
     - startup bench with 30 samples at ss, 85 C, bcs (bgood rises at
       1.527 to 1.652 V on the schematic, 1.547 to 1.678 V on the drawn
       bias), at ff, -40 C, wcs (1.144 to 1.251 V) and at slow_cold (1.268
       to 1.377 V), with bgood_ratio 0.910 or more and current_ratio 0.982
       or more (commit 1ff9dae); the project row ramp_bgood_input at every
       corner in CI, and the crossing row crossing_wake_low_input.

7. Fourth review
----------------

The landed design was run and its files read once more before the
quiescent step. The findings and their coverage are listed in the next
table.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R-14
     - bgood's canary asked for 1.80 to 1.85 V of input at ss, 85 C, bcs,
       so the regulator did not wake there at 1.8 V, and on a 100 us ramp
       pg rose at 1.73 V at ss, 85 C, wcs.
     - major
     - The canary of DR-21.
     - ramp_bgood_input (at most 1.70 V, every corner, CI) and the
       crossings configuration's crossing_wake_low_input (wake at ss, 85 C,
       bcs, 1.8 V, both loads).
   * - R-15
     - The stability and psr benches find their operating point only
       through ngspice's transient fallback, which can leave the bias in
       any state, and the AC analysis then linearises that state.
     - major
     - Each AC bench prints bgood as a share of VIN and the distance of
       VOUT from 1.20 V at its points, and checks that the pass device's gm
       after each sweep matches the printed point within 1%. Nodesets were
       not used, because the stability deck had already shown that they do
       not change the fallback.
     - project rows stability_awake, stability_awake_range, stability_vout,
       stability_vout_range, psr_awake and psr_vout. With EN tied low the
       psr bench printed a share of 7e-13 and 1200 mV, which fails both.
   * - R-16
     - The short bench's 5 mA and the loadstep bench's 0.5 mA were ideal
       current sinks from t = 0, which pulled VOUT to about -0.5 V (-1.60 V
       in the loadstep deck) before wake.
     - minor
     - The short bench loads the output with 240 ohm. The loadstep bench
       keeps the load off until its idle step after READY. The model
       bench's load step does the same.
     - project rows short_wake_lowest and load_step_wake_lowest (at least
       -0.05 V, every corner).
   * - R-17
     - The supply-rejection entry of signoff/pending gave 29.86 dB at 1 MHz
       from commit 9c2fdaf, while the latest run read 29.30 dB.
     - minor
     - Each pending entry gives the figure of the latest run that made it,
       with that run's commit.
     - signoff/pending.
   * - R-18
     - The datasheet's 5 mA margins named no load type; with a
       constant-current 5 mA load at 200 pF they fall below 45 degrees.
     - major
     - The datasheet names the 240 ohm load and limits the range to a
       resistive load.
     - *open*

The supply-rejection stretch aim rose to 35 dB at 1 MHz and 25 dB from
100 Hz to 10 MHz in this step, and it is missed: 27.45 dB at 1 MHz
(fast_hot) and 22.91 dB at the worst point (slow_cold), psr bench of the
sign-off run of commit 257a1f9. At 1 MHz the no-load case now limits. There
the amplifier sits at its floor, so the gate's VSG ripple is 8 to 10% of the
input ripple against 3.3% at 5 mA (schematic, commit ca4b921), and the
input reaches VOUT through the part of the gate's capacitance that is not
tied to VIN and through the pass device's gds. The worst point of the sweep
is still set at 5 mA, by the loop's peaking near its crossover. No attempt
on the rejection was made in this step.
