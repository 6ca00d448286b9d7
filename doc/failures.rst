Talvo design failures
=====================

1. Failures and fixes
---------------------

Each design failure met while building the regulator is listed in the next
table with its cause and fix.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - Bare beta multiplier without its start-up reached 7 uA after about
       1.5 ms at fast_hot.
     - In weak inversion the K = 4 loop has a gain near 4, so leakage alone
       starts it.
     - A clamp gated by the start-up sense node holds nbias at gnd while the
       core is off, so zero current is a stable state that only the start-up
       device leaves.
   * - Start-up stuck at 0.85 uA at typical and 0.49 uA on the slow ramp at
       slow_cold.
     - The clamp fought an injector sourced at ncas, which turned off before
       the clamp did.
     - The injector's source moved to gnd, sharing the clamp's gate at 15
       times its W/L.
   * - A core with a dead start-up still started at fast_hot with a clamp of
       150 um length or more.
     - Charge from the clamp's large gate kicked nbias.
     - Clamp kept at 30 um length.
   * - bgood rose during the start-up kick and with VIN below 1 V.
     - The kick slammed pbias and the bgood share followed, and the weak
       load could not hold bgoodb at low VIN.
     - bsense is held low while the start-up is active, and the output
       inverter is skewed low.
   * - The start-up deck printed a ratio near 1 with a dead reference.
     - A ratio of two leakage currents is near 1.
     - The deck checks the start time and the settled current, and a bench
       kick at the end sets the settled value, so a dead start-up prints a
       failing ratio.
   * - pcas came out 0.14 V low.
     - Narrow 0.5/1 um devices at 1.25 uA ran at another current density
       than the P unit.
     - Quarter units of 2/4 um (P) and 1/4 um (N).
   * - Phase margin 28 degrees at 5 mA, crossing at 24 MHz, with Cc of 5 pF,
       a 15 uA tail and 0.39 mS of cascode gm.
     - At the pass gate the Cc loop dominates and the cascode pole gmc/Cc
       sat below its crossover.
     - Cc 2 pF, input gm 38 uS on a 5 uA tail, and the current moved into
       the cascodes (22.5 uA each).
   * - The shared cascode biases limited the pass gate to VIN - 0.77 V and
       gave a floor of about 0.65 V.
     - pcas and ncas suit unit-density cascodes only.
     - talvo_ea makes its own cascode gate voltages from two 5 uA branches.
   * - Power-good delay 0.196 us at typical.
     - The first-stage output slewed about 0.5 V on gm times 2.6 mV.
     - Wider pair, lighter second-stage input, long mirror.
   * - pg never rose at slow_cold.
     - One select signal sat mid-rail with both tap switches off, and the
       floating tap held the comparator balanced.
     - The switch gates come from two trip points, so the new tap closes
       before the old one opens.
   * - Power-good delay 0.23 us at slow_cold with an NMOS gain resistor
       between the mirror nodes.
     - At 1.8 V and -40 C with body effect it had no gate drive.
     - Dropped.
   * - A short (0.5 um) comparator mirror gave an estimated 14 mV offset
       sigma.
     - Small mirror area.
     - 4/8 um mirror.
   * - The loop operating point failed with talvo_pg in the stability deck.
     - The hysteresis and the arm latch are bistable.
     - The stability deck loads the taps with the comparator's input
       capacitance instead, since talvo_pg lies outside the loop.
   * - The regulation DC sweep failed its operating point in 3 to 6 of 90
       mismatch samples, and in power-down at slow_cold.
     - Bistable power-good and bias, and PSP numerical trouble from the
       all-zero start; gmin and nodesets did not cure every sample.
     - The load sweep is a slow 0 to 5 mA ramp after a wake-up, started from
       zero (uic) with VIN ramped in 0.2 us.
   * - Transients stalled with "timestep too small" at node vin in about one
       run in a hundred, always at a power-good edge. A 5 ns step limit,
       trapezoidal integration and more wire load on the logic each cured
       some runs and broke others.
     - The benches fed VIN through 1 ohm into nothing but device
       capacitance, a node with a time constant of picoseconds, and the
       logic edges of talvo_pg drew their current from it.
     - The benches model the rectified rail as 1 ohm into 200 pF of
       storage capacitance, and the decision and latch nodes of talvo_pg
       carry 5 fF of estimated wire load. No stall was seen in the next
       full run.
   * - In one slow_cold mismatch sample the regulator never started: the
       bias ran, but bgood stayed low and held the pass gate at VIN.
     - A quarter P unit (0.89 uA at slow_cold) into 800 kohm put bsense at
       0.71 V, the NMOS threshold there.
     - Half a P unit, which puts bsense near 1.25 V at slow_cold.
   * - On the line step at fast_hot VOUT fell to 0 and READY dropped (1198 mV
       deviation).
     - EN held at 1.8 V while VIN stepped to 2.4 V half opened the PMOS
       power-down pull-ups of pbias, pcas and the pass gate, which took
       their gates straight from the pin (VSG 0.6 V against a 0.56 V
       threshold).
     - talvo_bias and talvo_ea take EN back from enb at full VIN level for
       those pull-ups. The bench drives EN at VIN level, as the pin is
       specified. The old drive (EN held at 1.8 V) was rerun once at
       fast_hot and gave 54.6 mV.
   * - Output voltage misses the 1.164 to 1.236 V window with mismatch, down
       to 1.1447 V at slow_cold (sigma about 17 mV).
     - The folding sinks are W/L = 1 N units at 25 uA, whose gm is about 4
       times the input pair's, so their threshold mismatch is gained into
       the input offset.
     - Sinks of 80/4 um over 0.2 V of rppd, which cut their effective gm
       from 141 to about 80 uS, and a load over 0.12 V of rppd (286 to
       115 uS), with local replica cascode biases. The output sigma fell
       from 18 to about 3 mV (2.8 to 3.3 mV over the three corners).
   * - Power-good thresholds miss their 10 mV windows by 0.1 and 0.6 mV in
       one of 30 mismatch samples.
     - Comparator pair and divider matching.
     - No change was made for it. In the sign-off run with the drawn core
       both thresholds meet their windows at every corner with 30 samples
       (1.1338 to 1.1473 V rising, 1.0935 to 1.1058 V falling).
   * - The regulation bench read 1.1891 V at typical, where the operating
       point at 5 mA is 1.1978 V.
     - It took the lowest output while the load still ramped at 0.6 mA/us.
       At light load the loop's output impedance is inductive, so the
       output lagged its static curve by 8.7 mV.
     - The bench holds 0, 1, 2.5 and 5 mA in turn and reads each load over
       the last 0.5 us of its hold, failing where the output still moves by
       more than 0.3 mV. On the same first circuit at typical it read
       1.2008, 1.1995, 1.1987 and 1.1978 V (schematic, 3 us holds,
       ``signoff sim signoff/talvo.toml regulation --corner typical
       --samples 0``). The holds were later cut to 2 us after 0.5 us edges
       to save run time, with the first hold running to 10 us.
   * - The stability bench's operating point at slow_cold came from
       ngspice's transient fallback.
     - gmin and source stepping both fail on the closed loop there, with the
       rppd divider's internal nodes going singular on the way. Nodesets at
       the regulated point and larger iteration limits did not help.
     - The point is kept, because the pseudo-transient homotopy ends in a
       Newton solution of the DC equations, and the deck now runs 3 us of
       transient from each point and stops where VOUT or the gate moves by
       more than 0.1 mV. At slow_cold the points match the regulation
       bench's settled 0 and 5 mA outputs within 0.01 mV.
   * - bgood rose before the reference had settled on a slow input ramp, at
       38% of the settled current at fast_hot.
     - The flag compared a share of the reference current with a fixed
       pull-down, which says nothing about the input's headroom.
     - A headroom canary, a quarter-scale copy of the degenerated branch,
       whose mirrored current must beat a quarter N unit. Its extra I R drop
       grows with the reference current, so it asks for more input where the
       core needs more. bgood now rises at 94 to 98% of the settled current
       over 30 samples at each corner.
   * - The reference rose 6% from 1.8 to 3.0 V at fast_hot, so no settled
       point existed at low input.
     - The drains of the K devices sat on pbias, which follows VIN.
     - An NMOS cascode (xm2k) with its gate at ncas on the K devices.
   * - Canaries that copied the Rc branch, and a comparison of a P copy with
       an N copy, never flagged.
     - The degenerated branch is the one that runs out of headroom, while xm4
       stays saturated at low current.
     - The canary copies the degenerated branch.
   * - bgood read high with 0.54 to 0.63 V of input at fast_hot.
     - The 0.3/40 um sense pull-up lost to leakage and left bsense floating
       high.
     - A 0.5/16.7 um pull-up, about 1 uA at typical.
   * - In some mismatch samples bgood rose only at 2.4 V of input, or 15.5 us
       after the enable edge at slow_cold.
     - Canary and comparator devices at 4 um length were too small for the
       0.91 ratio threshold.
     - Quarter units at 8 um length, which hold the rise point within about
       0.1 V over the samples.
   * - The start-up deck's settled-current check tripped by 8.5% with
       mismatch.
     - Its two cases used two bias instances, each with its own mismatch draw.
     - One instance, with alterparam and reset between the cases.
   * - The start-up deck printed a bgood ratio of 1.9 with a dead start-up.
     - The flag rose after the bench kick and the ratio counted the kick's
       current.
     - The rise is looked for only before the kick, and a flag that never rose
       prints 0.
   * - nbias was shorted to gnd in the first extracted bias layout, and
       resistors extracted as slivers.
     - Routing channels were fed from both sides, and the core's guard ring
       crossed the resistor array.
     - Each channel is fed from one side, and the ring is drawn around the
       whole array.
   * - A resistor of the drawn bias was shorted to the jumper that crossed it.
     - The generator's head vias put metal2 under the jumper.
     - Resistors are drawn with vias 0 and contacted from metal1.
   * - With the first degenerated amplifier the load and sinks sat in triode
       (0.05 and 0.14 V) and load regulation grew to 10 mV.
     - The lift resistor of each replica cascode bias sat above the replica
       diode, so the cascodes' body effect was not copied.
     - The resistor sits under the replica's source.
   * - No-load phase margin fell by 5 degrees, to 49.6 degrees at fast_hot,
       after the sinks and load were degenerated.
     - The cascode gate nodes became 100 kohm nodes, and the gate swing
       couples into them through the cascodes' Cgd.
     - 4 pF on ncasl, 1 pF on pcasl, and a 150 uA divider.
   * - Supply rejection at 1 MHz fell from 23 to 17 dB with the degenerated
       amplifier.
     - pbias follows VIN only to 96% at 1 MHz, so the P unit feeding ncasl
       injected ripple into a 100 kohm node, which f2 and Cc carried to VOUT.
     - Decoupling caps on ncasl, pcasl and pbias.
   * - VOUT rose to 1.33 V on each 5 to 0.5 mA release.
     - On a release the gate is pulled up only by the Cc current and the 5 uA
       tail.
     - Cc of 2.7 pF and a 10 uA tail, which give a peak of 1.296 V at worst
       (fast_hot).
   * - Supply rejection at 1 MHz stayed near 25 dB with more loop gain.
     - The pass device's gds and the gate capacitance not tied to VIN each
       feed about 0.7 mS per volt of ripple into VOUT.
     - 0.25 pF of cap_cmim from VIN into f2, which lifts the gate with VIN by
       that share: 37.8 dB at worst.
   * - The regulation bench stalled with timestep too small in 2 of 270
       mismatch runs, while talvo_pg's comparator tripped during the wake-up,
       and printed zeros.
     - The 10 ns step limit, twice that of the other whole-circuit decks.
     - A 5 ns step limit, and the deck stops where the transient ended early.
   * - With the drawn core in place the rejection at 1 MHz fell from 44.7 to
       27.9 dB at typical, and the release peak rose from 1.288 to 1.306 V
       (1.3145 V at fast_hot).
     - The extracted wiring puts about 70 fF from the gate to gnd and 100 fF
       from each folding node to gnd, against 20 fF of estimated load, so the
       gate follows VIN less and is pulled up more slowly on a release.
     - The feed-forward cap was raised from 0.25 to 0.45 pF and Cc from 2.7 to
       3.6 pF, with the drawing redrawn from the same size table.
   * - The extracted core made every whole-circuit run about four times slower
       (54 against 13 s for a regulation run).
     - The drawing splits each wide device into its fingers and each resistor
       into segments, and every finger is its own PSP instance in the
       extracted netlist.
     - The regulation bench holds each load for 2 us after 0.5 us edges, and
       the crossings run on the schematic. The drawing is kept finger by
       finger for the centroid and the interdigitation.
   * - make layout failed in a fresh clone with 'cannot create
       build/layout.log'.
     - The recipe wrote its log before anything had made build/.
     - The recipe makes the folder first.
   * - The planted start-up fault would not have been caught once the bias was
       drawn.
     - The patch changed only the schematic, while the benches simulate the
       extracted layout.
     - The patch makes the same slip in the layout script, and its entry
       rebuilds the layout.
   * - A sample number drew a different comparator in the pgthresh bench than
       in the whole-circuit benches, so the worst-offset run could not pick
       the comparator's worst sample there.
     - ngspice draws mismatch device by device in netlist order, and talvo_ldo
       placed the amplifier between the bias and the divider, which pgthresh
       leaves out.
     - talvo_ldo places the amplifier last. A comparator input device's delvto
       at slow_cold, seed 16, reads 0.000357 in both orders now.
   * - With the amplifier added to pgthresh, one slow_cold sample stopped with
       timestep too small at the rising trip, and the bench ran four times
       slower once drawn.
     - Not analysed further. The amplifier ran open loop there, into a
       stand-in for the pass gate, only to align the draws.
     - pgthresh keeps its blocks without the amplifier, and talvo_ldo's order
       keeps the draws aligned.
   * - The regulation bench stopped in 3 of 270 runs at slow_cold with the
       output still moving at the end of the first hold (up to 131 mV in
       0.5 us, sample 20).
     - With Cc of 3.6 pF and the drawn core the wake-up ramp is slower, and
       some mismatch samples still ramp 5.5 us after the enable edge.
     - The first hold runs to 10 us. The three runs then settle and read
       1.2003 to 1.2056 V at no load.
   * - 4 of 90 power-good runs stalled with timestep too small near the
       rising trip, with the 1 Tohm shunt in place.
     - The drawn bias's extracted netlist and the 100 ns step limit of the
       290 us sweep.
     - A 50 ns step limit on the sweep, with which all four runs complete.
   * - On the extracted bias at slow_cold, bgood stood above half the input
       at 0.90 V of input on a 100 us ramp, before the reference started
       (reference share 0.0000039 against 0.9).
     - Below about 1.0 V every gate of bgood's NOR sits under threshold at
       -40 C. The start-up sense node lags the ramp behind the clamp's gate
       capacitance, so neither side holds bgood.
     - A low-input hold, 0.5/50 um of NMOS from bgood to gnd with its gate
       on VIN. The hold draws 0.6 to 2.3 uA while bgood is high and adds
       4,200 um2 to the drawn bias. A hold gated from pbias instead drew
       nothing but missed the row at slow_cold.
   * - With the hold drawn as one 0.5/50 um device, one of 90 power-good runs
       stopped with timestep too small at node vin (typical, sample 20).
     - Not analysed further. The same run passed without the hold, with a
       25 um hold, and with two 25 um halves in series, and failed the same
       way with a 1/50 um hold and with the gate on enr.
     - The hold is two 0.5/25 um halves in series. The run and samples 0 to
       20 of the power-good bench at typical then pass.
   * - With the hold drawn at the end of the NMOS row, bgood rose 0.9 us
       later after the enable edge at slow_cold (4.0 us against 3.1 us), and
       the wake-up settling grew from 3.6 to 4.6 us.
     - Every net's track runs from its leftmost pin to a column right of the
       longest row, so the 50 um longer row added 50 to 90 fF to every bias
       net, the same with the hold's gate tied off.
     - The hold stands alone at the left end of the NMOS row, and both rows
       and the resistor strip start right of it. bgood rises 3.3 us after
       the edge.
   * - With the low-input hold in place, the supply-rejection bench stopped at
       typical with timestep too small in the operating point of its AC
       sweep, after the transient before it had found the same point.
     - ngspice's transient fallback for the operating point, with its stock
       100 ns steps over 10 us, stalled on the drawn bias.
     - Both configurations set ``optran 1 1 1 50n 20u 0``. The rejection then
       matches the earlier bias within 0.02 dB.
   * - With its threshold taken from the reference alone (seven N units,
       35 uA of sense current), the current limit read 6.5 mA at
       ff_cold_wcs and 7.0 mA at slow_cold, against 15.1 mA at ss_hot_bcs
       and 3.0 V (short bench, schematic).
     - The reference goes as 1/(mobility R^2) and spans 3.4 to 7.1 uA
       between those crossings. With the sense device's drift the limit
       spanned 2.3 to 1, which leaves no margin in the 8 to 20 mA window.
     - Four N units (20 uA) in parallel with 27 kohm of rppd ahead of the
       excess diode. The resistor's part is set by an NMOS threshold and
       falls with temperature while the reference share rises, so the limit
       spans 10.1 mA (ff_cold_wcs) to 17.0 mA (ss_hot_bcs at 3.0 V), 1.7 to
       1, on the schematic.
   * - Without the collapse detector, the short bench raised READY before pg
       only at typical and ff_cold_wcs. At slow_cold and fast_hot READY rose
       9 clocks after pg, as if the reset had held.
     - rst_n returns with VOUT, and the power-up harness read VOUT as powered
       at the same 0.7 V bridge level, so the wrong state was deposited only
       where VOUT won the race.
     - The harness reads VOUT as powered at 0.9 V. Without the detector,
       READY then rose 0.2 to 0.4 us before pg at all four corners
       (schematic).
   * - With the limiter placed ahead of the divider, one of 90 power-good runs
       stopped with timestep too small at node vin, at the falling trip
       (fast_hot, sample 20).
     - Not analysed further. The new devices shifted the mismatch draws of
       every later device, which ngspice takes in netlist order, and the same
       sample ran through with the limiter placed after the divider.
     - The limiter follows the divider and the collapse detector follows the
       output stages, so the divider keeps its draws.
   * - With the collapse detector in place, one of 90 power-good runs stopped
       with timestep too small at node vin as bgood rose during the input
       ramp (typical, sample 25).
     - Not analysed further. ok, which now also gates the detector's hold,
       had no wire load, and the run passed without the detector.
     - ok carries a 5 fF wire load like the other logic nodes, with which the
       same run passes.
   * - With a 2/20 um mirror onto the gate, the release peak after the 5 to
       0.5 mA steps rose from 1.2993 to 1.3001 V at fast_hot and 1.8 V
       (loadstep bench, drawn core), past its 1.30 V row.
     - The mirror's output device and the sense device add about 20 fF to
       the pass gate, which the amplifier must slew on a release.
     - A 0.5/5 um mirror, same ratio. The peak reads 1.2997 V at fast_hot.
   * - At the crossing ss_hot_bcs (ss, 85 C, resistors bcs) and 1.8 V the
       short bench read no figure, because the regulator never woke: bgood
       stayed low and the gate at VIN. The short current there reads 17.0 mA
       at 3.0 V (crossings configuration, schematic).
     - The reference current is highest at that crossing (7.0 uA against 5.0
       uA at typical), and bgood's headroom check asks for 1.80 to 1.85 V of
       input there, against about 1.65 V at fast_hot.
     - Open. The bias is drawn and its headroom check was left as it is.
       The limit's upper end at 1.8 V there was not measured.
   * - A release clamp that steered a 1/200 replica of the pass current
       straight into f2 held the output 17 mV low at 0.5 mA and 53 mV low at
       5 mA (schematic, typical, in a shortened release deck of one step
       and two releases).
     - A preamplifier with 240 kohm loads gave a gain of only about 6, so at
       regulation the steering pair, in moderate inversion, still passed 3%
       of the replica current into f2, and any current there is an input
       offset of I / gm1.
     - The steering pair's output first loses a third of the replica current
       (a 1/300 replica mirrored to gnd), so at regulation nothing passes.
       The excess enters a diode mirrored onto f1.
   * - With that outlet drawn as an NMOS diode from the steering node into f2,
       the 5 to 0 mA release peak stayed at 1.304 V (schematic, fast_hot,
       shortened release deck).
     - The diode needed f2 plus its body-raised threshold, about 1.1 V, which
       the steering node never reached, and the preamplifier's 240 kohm loads
       lagged VOUT by about 20 ns, so it flipped only after the replica
       current had fallen.
     - 120 kohm loads on a 5 uA tail, and the outlet diode to gnd mirrored
       eight times onto f1, where it raises the load mirror's current. The
       peak fell to 1.272 V on the schematic.
   * - An ideal boost of fixed strength into f1 (3 mS above 1.26 V, up to
       30 uA), tried as a behavioural source beside the extracted amplifier
       of commit 33d4ae0, let the output fall to 1.094 V after the 5 to
       0.5 mA release at slow_cold.
     - The boost lifted the pass gate to VIN, and the amplifier then needed
       about 350 ns to pull it back while the load discharged the output.
     - The clamp's current is steered from a replica of the pass current, so
       it fades as the pass device turns off.
   * - Once drawn, that clamp did nothing: the release to no load peaked at
       1.3344 V at fast_hot, against 1.3252 V without it (loadstep bench,
       extracted amplifier, commit 0ec0d3e).
     - The drawn wiring put 0.15 to 0.21 pF on qa, qb, qn and qref and 89 fF
       between qa and qb, whose tracks and columns ran the full width and
       height of the amplifier. The preamplifier lagged VOUT by about 30 ns,
       and qn never reached the outlet diode's threshold.
     - The clamp rows start 170 um from the left, next to the columns, the
       two load resistors are separate groups, and the loads are 60 kohm on
       a 10 uA tail, which keeps the gain and halves the delay. A 1/333
       replica, subtracting 30% instead of a third, left the release peaks
       lower (1.266 V at slow_cold, shortened release deck on the extracted
       amplifier) but let 8.6 mV of offset through at 5 mA at fast_hot.
   * - The phase margin with no load and 1 nF at fast_hot was 42.3 degrees
       with the clamp added (crossover 1.8 MHz, stability bench on the
       extracted amplifier of commit 33d4ae0 with the clamp's schematic
       devices beside it).
     - The second pole gm2 Cc / (Cgate Cout) falls with Cout, and at no load
       gm2 comes from the divider alone.
     - The divider went from 150 to 200 uA (45.7 degrees), then the input
       tail from 10 to 8 uA (49.3 degrees). The margin at 5 mA with 200 pF
       at slow_cold went from 46.6 to 47.3 degrees on the same netlist.
   * - The planted fault with the sense device's drain on VOUT was not
       caught in the whole sign-off run of commit 302c380: at 3.0 V of input
       the short bench gave no figure at three corners, since the output
       stayed at 0.30 to 0.44 V, above the bench's 0.2 V check of a held
       short.
     - A 400 um short from VOUT to ground holds 20 mA under 0.1 V, but
       without the limit the pass device drives about 100 mA into it at
       3.0 V.
     - The short is 1200 um. With the fault the bench now reads 22.7 to
       97.6 mA at every corner and input, and the limited short 11.2 to
       15.1 mA as before.
   * - In the same run one of 90 power-good runs (typical, sample 6) stopped
       with timestep too small at node vin at the rising trip, 92.9 us into
       the sweep.
     - Not analysed further. The draws and nodes of the clamp tap, the
       current limit and the collapse detector changed the sweep, whose step
       limit was 50 ns.
     - A 40 ns step limit. The run then completes with the rising threshold
       at 1.1437 V, the same as at 25 and 35 ns within 0.1 mV.
   * - With the canary's 35-segment drop, bgood never rose at 1.8 V at ss,
       85 C with resistors bcs, and on a ramp to 2.4 V it rose at 1.809 V
       (bias alone, schematic).
     - The drop of 235 kohm times a quarter of the reference current is
       0.37 V there, on top of a core that itself reached 0.9 of its
       current only at 1.61 V.
     - A 15-segment drop (0.168 V there) and a core that settles lower, below.
   * - With the drop cut to 16 segments and the old core, bgood rose at
       1.494 V at ss, 85 C, bcs with the core at 0.80 of its current, and at
       0.78 to 0.88 of it at every other corner and crossing.
     - At 1.6 V of input the core's cascode xm2k had 0.088 V across it and
       the P mirror 0.30 V, both in triode, and the canary copies only the
       cascode's branch.
     - Rc went from 9 to 5 segments, which lowers ncas by 0.1 V, and xm2k
       became four 8/2 um devices, which keeps kdrain and the reference
       within 0.6%. Rc alone at 6 segments moved the reference by 2.3 to
       4.7%.
   * - A denser canary diode (6/16 um) left the trip at 1.716 V at ss, 85 C,
       bcs, spread 1.663 to 1.750 V over 12 samples.
     - The spread came mostly from the core's own mismatch, which the canary
       tracks.
     - The canary's and comparator's N devices went to 6/24 um. At 4/16 um
       the worst bgood_ratio over 30 samples was 0.902.
   * - With the canary and comparator P devices at 8/16 um, bgood read high
       with no reference current near 0.68 to 0.71 V of input at ff, -40 C,
       wcs in 4 of 30 samples.
     - Their leakage lifted bsense.
     - The P devices stay at L = 8 um.
   * - Two mismatch samples of the startup bench (ff, -40 C, wcs sample 27
       and slow_cold sample 16) stopped with timestep too small at a 20 ns
       step limit.
     - Not analysed further. The same sample stops with the old bias.
     - A 10 ns step limit, which doubles the bench's time. trtol=1 cured one
       of the two and maxord=2 neither.
   * - On the first redrawn bias, bgood rose 2.8 to 3.9 us after EN, and one
       of 30 extracted samples at ss, 85 C, bcs rose at 1.703 V.
     - Miller coupling of 73 fF between bsense and bbad, its own inverter's
       output, and 150 fF of bsense wiring.
     - bsense takes the lowest track of each channel and the comparator sits
       at the row ends, which cuts bsense to 80 fF. The worst extracted
       sample then rises at 1.678 V.
   * - On the drawn bias, bgood_ratio read 1.045 to 1.068.
     - The switching of bgood couples a spike into the reference for about
       0.3 us.
     - The ratio is read 0.5 us before bgood's edge.
   * - Under the planted start-up fault the startup bench crashed instead of
       failing bias_startup on the extracted core.
     - The bench's 0.5 us kick on pbias no longer started the extracted core.
     - A 1.5 us kick, which starts it at all three corners and leaves the
       normal runs unchanged to four or five digits.
   * - The idle step at 15 us came about 1 us after READY at slow_cold.
     - READY rises at 13.01 us there.
     - The idle step starts at 16 us.
   * - The distance of the AC benches' operating point from 1.20 V read as
       not measured.
     - signoff took a figure of 0.33 mV for a unit prefix.
     - The figure is read as printed (as_printed).
   * - The amplifier's new 0.3 um NMOS (xmad) failed the 0.09 um2 metal1
       area rule at its drain and source.
     - A 0.3 um drain keeps too little metal1 and has no room between its
       gate contacts.
     - A 0.25 x 0.6 um metal1 pad on each terminal's outer side.
   * - With xmad in the bottom row and xmtl beside xmt, the replica node
       carried 113 fF, 26.7 fF of it to sinkb.
     - The replica's track ran beside sinkb.
     - xmtl and xmsl follow xmbq, which puts the replica's track between the
       decoupled ncasl and pcasl tracks (84.9 fF).
   * - The model bench stopped at typical and slow_cold with "no
       first-order lag fits" on sinkb (gain 2.22, worst error 55%).
     - With the gate held, input ripple moves the replica's current, which
       feeds the sink diode, so sinkb follows the input itself at low
       frequency (4.2% of it) and not only the bias drive.
     - sinkb is fitted as one lag of two inputs, the bias drive and the
       replica's VSG, and the model carries both.
   * - In the brownout bench at slow_cold the measure stopped with "expected
       one sag", because READY had not risen before the sag at 14 us.
     - READY rises at 14.01 us there, one clock later than before, because
       the amplifier's floor current slows the first part of the soft start.
     - The sag starts at 16 us.
   * - With the 44 uA divider and the fixed amplifier, the no-load margin
       with 1 nF fell to 38.3, 42.4 and 38.9 degrees at typical, slow_cold
       and fast_hot (schematic).
     - The no-load pass gm is only 0.9 mS, which pulls the second pole
       below the crossover.
     - The amplifier's tail and sinks follow the load from a floor (the
       adaptive bias), which keeps the no-load crossover with 1 nF at
       0.49 MHz at fast_hot.
   * - With the limiters at the replica's source, the adaptive current
       reached only 2.1 of its 4 uA at 0.5 mA.
     - The limiter's triode drop cut the replica's VSG while the replica ran
       in weak inversion.
     - The limiters sit at the replica's drain.
   * - Two separate 6.7 um replicas reached only 95% of the ceiling at 5 mA.
     - Each replica's triode drop lowered its limiter's VSG.
     - One shared 30 um replica feeds both limiters.
   * - With a tail floor of 2.7 to 4.2 uA at fast_hot, the margin with 1 nF
       at no load was 43.5 to 48.5 degrees.
     - The replica's own no-load current added to the floor.
     - A floor of 0.2 P units and a 0.3 um dump on nbias that takes the
       replica's first 1 uA to gnd.
   * - With a 0.6 um dump and the limiters' wells on the replica node, the
       margin read -12.6 degrees.
     - The replica node fell to gnd and forward-biased the tail's and
       sinkb's junctions.
     - The limiters' wells are tied to vin and the dump is 0.3 um.
   * - The release peaks rose 15 to 17 mV with the new divider.
     - The clamp tap moved from 1.26 to 1.268 V.
     - xmqb is 10% narrower than xmqa, which offsets the preamplifier by
       about 3.6 mV. With the 10 um steering pair that offset let 11 mV
       through at 5 mA at fast_hot, so the pair is 20 um (2 mV). A 40 um
       pair leaked 0.5 mV but was slower at slow_cold.
   * - A 0.16 V drop on the load's cascode bias (xrbp 60 um) gained 1.1
       degrees at 5 mA but raised the slow_cold release peaks by 11 to
       16 mV.
     - The gate rose less freely on a release.
     - 0.2 V (75 um), which gains 0.4 degrees.
   * - The regulation bench stopped at fast_hot with VOUT still moving
       0.388 mV in the 0.5 us check after the step to 1 mA.
     - The adaptive current raises the cascodes' VGS, so f1 and f2 fall about
       50 mV and their Cgs kicks ncasl down by 8.6 mV. ncasl recovers through
       about 98 kohm and 4 pF, and f2 drags VOUT along through Cc. A 2 pF
       ncasl decoupling left 0.391 mV, 1 pF passed but took the 1 nF margin
       to 48.8 degrees, and a 10 uA ncasl branch cost 5 uA.
     - 0.1 pF from sinkb, which rises with the sink current, into ncasl
       cancels most of the kick, and the 1 nF margin rises to 58.2 degrees.
   * - On the drawn amplifier the release to no load peaked at 1.3101 V at
       slow_cold, against 1.2711 V on the schematic (loadstep bench, commit
       60b3cd3).
     - The clamp's wiring (0.29 pF on qa, qb and its outlet nets, with qa
       and qb side by side for 174 um on metal4) delays the clamp, which at
       the floor current must carry the release. Deleting it from the
       extraction gives 1.2745 V. A higher sink floor made it worse (xmsb
       1.6 um 1.3215 V), more clamp gain did nothing (xmqf 24 um), and an
       earlier threshold (xmqb 17 um, 1.2946 V) let the clamp conduct at
       5 mA at fast_hot, where the margin with 1 nF fell to 19.2 degrees.
     - The clamp's rows now stand lowest, over the end of the resistor row
       that holds xrqa and xrqb, and no two of its nets that swing apart on a
       release (qa against qb, qn against qref) share a neighbouring track
       or column. qa and qb fall to 62 and 63 fF with no measurable coupling
       between them (29 fF before). The release to no load then peaks at
       1.2877 V at slow_cold, 1.2554 V at typical and 1.2437 V at fast_hot
       (loadstep bench, extracted bias and amplifier, layout of commit
       58ab00f), with the phase margins within 0.3 degrees of before, and
       1.2330 to 1.2781 V over 30 samples at fast_hot. Moving the rows alone
       gave 1.3074 V.
   * - In the sign-off run of commit f83ea5d, 17 of the 90 slow_cold
       regulation runs stopped with the output still moving 0.30 to 0.36 mV
       in the 0.5 us check at the end of the 1 mA plateau, so
       output_voltage had no value.
     - From no load the amplifier's bias rises from its floor at the step to
       1 mA, and the cascode bias settles with it, which a 1.5 us hold did
       not cover on the drawn amplifier at -40 C.
     - The 1 mA plateau is held for 2.5 us. Samples 1 to 25 at slow_cold and
       1.8 V and 2.4 V and 1 to 28 at 3.0 V, which hold all 17 that failed,
       then settle and read 1.1899 to 1.2077 V, 1.1892 to 1.2079 V and
       1.1885 to 1.2082 V over the four loads.
   * - In the same run one of 90 power-good sweeps (fast_hot, sample 4)
       stopped with timestep too small at node vin, 88.9 us into the sweep,
       so both threshold rows had no value.
     - Not analysed further. The sweep's step limit was 40 ns.
     - A 30 ns step limit. Samples 1 to 4 at fast_hot then complete (rising
       1.1370 to 1.1446 V, falling 1.0991 to 1.1064 V).
   * - In the clean-clone CI of commit 225c3ac another power-good sweep
       (fast_hot, sample 21) stopped at 89.8 us with timestep too small at
       node vin, so both threshold rows again had no value.
     - Every stall falls where VOUT passes a threshold and the comparator
       flips, and ngspice reports the node of the rail. Solver settings
       only moved the stalls between samples: a 100 pA current tolerance
       stalled 1 of 30 sweeps, the trapezoidal method 4 of 52 and a 1e-3
       Newton tolerance 2 of 52, and a larger iteration limit ran none
       through. The whole-circuit benches, which pass the same flip with a
       5 ns step limit, had not stalled there in 540 runs.
     - The sweep runs at its 2 mV/us only through 1.11 to 1.17 V upward and
       1.13 to 1.07 V downward, which hold both windows with 20 mV to spare,
       and faster between, so it takes 107 us instead of 290 and can use a
       10 ns limit in the same time. All 93 sweeps then ran through, with
       thresholds within 0.16 mV of that CI run. The 5 mV step after
       it stalled once at 20 ns where pg rises (fast_hot, sample 21) and
       runs at 5 ns.
   * - In a clean-clone CI of a trial commit (96df3ac, not merged), which
       ran the Python tests beside the sign-off runs with make -j2 to
       shorten the CI, the flow bench's sequencer flow stopped with "No
       rule to make target 2_1_floorplan.sdc", so sequencer_routing and
       sequencer_slack had no value.
     - The flow bench's own make inherited the parent's job server through
       signoff, and the stock flow's makefile does not build in parallel.
     - Not merged: make check still runs the tests before the sign-off
       runs, and the CI time stayed in signoff/pending.
