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
     - Open: sink and pair sizing with the corners and mismatch work.
   * - Power-good thresholds miss their 10 mV windows by 0.1 and 0.6 mV in
       one of 30 mismatch samples.
     - Comparator pair and divider matching.
     - Open: with the corners and mismatch work.
   * - The regulation bench read 1.1891 V at typical, where the operating
       point at 5 mA is 1.1978 V.
     - It took the lowest output while the load still ramped at 0.6 mA/us.
       At light load the loop's output impedance is inductive, so the
       output lagged its static curve by 8.7 mV.
     - The bench holds 0, 1, 2.5 and 5 mA for 3 us each and reads each load
       over its last 0.5 us, failing where the output still moves. At
       typical it now reads 1.2008, 1.1995, 1.1987 and 1.1978 V (schematic,
       ``signoff sim signoff/talvo.toml regulation --corner typical
       --samples 0``).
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
