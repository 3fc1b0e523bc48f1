Design review
=============

The plan was reviewed by reading and hand calculation before any circuit was drawn, and the first transistor netlists were reviewed again in simulation. Each finding below names the case that fails, how serious it is, what was changed, and the bench or run that covers it now. Findings that are not closed yet are listed in ``signoff/pending``.

Review of the plan
------------------

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - An opamp with unity-gain frequency ω_t adds a negative conductance of -ω²C/ω_t at each integrator's virtual ground. At 100 MHz and 2.5 MHz this is 4% of 1/R, enough to move the lower edge by 12% and the gain to near 7 dB.
     - high
     - A phase-lead resistor in series with every capacitor group, with R_c·C equal to 1/ω_t. The Miller banks follow the same code, so ω_t follows the tuned RC and the cancellation holds at every corner.
     - response bench, rows gain, edge_low and edge_high at every corner
   * - R2
     - The opamps' extra capacitance G_tot/ω_t and the MIM edge term push the slow-RC corner past the end of the tuning range.
     - medium
     - The extra capacitance is predistorted in the element values, the unit is sized with the edge term, and the range keeps half a step beyond the kit's spread at both ends.
     - response bench prints the tuned code at every corner
   * - R3
     - Every amplifier has a second DC state with its outputs near 0 V, its input pair off and its loads at the rail. A slow supply ramp or source stepping can settle there.
     - high
     - A start-up clamp in each opamp pulls the second-stage gates down while the sensed output common mode is low.
     - startup bench (supply ramps of 1 µs and 100 µs, outputs released from 0 V), cm_err_mv printed by every bench
   * - R4
     - A reset that cleared the shift register but set the latch to the reset word let a later load with no new data apply code 0.
     - medium
     - rst_n sets the shift register and the latch to the same reset word.
     - system bench loads a word after reset through the serial port; the controller's own bench and reset test are not built yet
   * - R5
     - Selecting a tap on a node of the bias loop into a discharged pad draws more current than a branch of the reference carries, and the reference can fall to its zero-current state.
     - medium
     - The bias tap reads a mirror leg of its own.
     - startup bench selects the bias tap with the pad discharged
   * - R6
     - A tap on one side of a pair reads half the offset plus the common-mode error, so a mismatch failure cannot be told from a common-mode shift.
     - medium
     - Both sides of every tapped pair are tapped and vcm has a tap through an identical path. The select is 4 bits wide.
     - offset bench prints the offset read through the taps beside the direct one; system bench checks every tap
   * - R7
     - I/Q leakage from unit mismatch lands on the image and adds in amplitude. A 1 µm unit resistor has σ near 2.9% from its contact head, enough to take image rejection under 28 dB.
     - medium
     - The unit resistor is 2.85 µm wide, one of the kit's drawn widths, with σ near 0.75%.
     - row irr with ten mismatch samples at every corner
   * - R8
     - A constant-gm current falls to about 0.57 of typical at ss_cold, and the class-A second stage then runs out of current at the two-tone peaks.
     - medium
     - The second stage takes its current from a reference that holds in the cold, at least 0.18 mA per side at every corner.
     - im3 bench at ss_hot and ss_cold
   * - R9
     - The plan's run-time ceilings gave about 125 CPU minutes for the locked samples.
     - medium
     - Offset from an operating point, a fast response bench, the system bench under 3 minutes.
     - the CPU time of every bench, recorded in ``doc/cpu_time.rst``

Review of the first transistor netlists
---------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - The slow-RC corner tuned to code 0, the end of the range.
     - high
     - Every bank has 15 fixed units in place of 16, which moves every tuned code up by one. The locked corners tune to codes 1 to 14 and the crossings to codes 1 to 13, so each has at least one code left at both ends.
     - response bench prints the tuned code at every corner; ``signoff/ossiq_crossings.toml`` runs it at four crossings
   * - L2
     - Kit MOS written with m=N alone get the mismatch of one finger, about √N too large.
     - high
     - Every kit MOS with m=N also carries mult=N.
     - offset and irr rows with their samples
   * - L3
     - No operating point of the core converged directly. Each fell back to a transient operating point, about 8 s each.
     - medium
     - Off capacitor groups and off Miller groups are held low by weak pull-downs, and the six test mux wells that sit above a grounded leaf are tied to vss by minimum nfets. The code complements come from the controller as inputs of the core, so no inverter inside the core has to be found by Newton. The benches start Newton from the working point with a nodeset (signal nodes at 1.0 V, bias nodes and first stages relative to vdd, the CMFB tails, the input short's drivers and wells, and every test mux node and well at the bench's select). The offset bench turns the short on and steps the select with alterparam and reset, so the guesses follow both. The code search, the shorted operating point and every tap converge directly at every corner in each of ten mismatch samples.
     - rows op_direct (response bench, the code search) and op_direct_taps (offset bench, input short and taps), which count every step of gmin stepping, source stepping or transient operating point in the run's log
   * - L4
     - A response run cost about 190 s of CPU at tt, so a sign-off run did not fit in CI.
     - high
     - The bank switches are one device per group, the code complements come from the controller, and the operating point converges directly. The code search halves the code range and visits four or five codes in place of sixteen, and voids the run if a visited code breaks the order of the centres. The im3 and system transients settle for four periods of the slowest pole pair, not ten or more. A response run now takes 9 to 21 s on average at the four corners and the whole sign-off of the three configurations about 42 CPU minutes, but the system bench still takes 110 s at tt, over the aim of 60 s (listed as pending).
     - ``doc/cpu_time.rst``
   * - L5
     - Noise at ss_hot was 126.5 µV against 120 µV.
     - high
     - The input pair went to 48 fingers of 8/1 µm and the tail to 72 units. With the drawn array, whose track coupling added about 3 µV, the array's tracks moved to a 2 µm pitch. The noise is 119.3 µV at ss_hot (signoff sim, no mismatch), under the limit but short of the 105 µV aimed at. The poly resistors make their noise in .noise (91 µV of the total).
     - noise bench at ss_hot; ``doc/failures.rst``
   * - L6
     - A bank switch measures about 5 kΩ at ss, -40 C, 1.62 V, so the switched units carry several times their share of the phase lead at a crossing with fast passives.
     - medium
     - The switches are not changed. The unit switch measures 2.9 kΩ at ss_cold with its pfet well on the phase-lead node, and wider pfets of 40, 60 and 100 µm a unit cost 1 to 5° of common-mode margin at ff_cold through their junction capacitance. A switch small against its share at every corner needs a gate driven beyond the supply or a lower-threshold device, neither of which the macro has. The gain margin is restored instead: the stage 1 input units are 3% shorter than its feedback units, which centres the gain at 5.8 to 6.0 dB at the locked corners and gives 5.38 dB at ss, low RC, -40 C, 1.62 V against the 5 dB limit.
     - ``signoff/ossiq_crossings.toml`` (gain at four crossings); the switch resistance itself is listed as switch_conduction in ``signoff/pending``

Second review of the plan
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - At 1.62 V and -40 C with slow transistors, a transmission gate at the 1.0 V common mode barely conducts. The input short measured 126 Ω at ss_cold and gave 5 dB against its 20 dB, and a test mux path rose from 27.5 kΩ to 236 kΩ. The bank switches are exposed in the same way at a crossing with fast passives.
     - high
     - The input short is two pfets of 2000 fingers of 5 µm, each in its own n-well that is tied to the inputs while the short is on and pulled to vdd while it is off, so the pfet has no body bias (25.7 dB at ss_cold). Every pfet of the test mux has a switched well of its own in the same way (28 kΩ path at ss_cold), and the nodes under the two missing leaves are pulled to vss while they are selected, so the off pad collects no leakage at ff, 85 C. The bank switches are not changed (see L6).
     - system bench at every corner (short and tap checks), row function
   * - C2
     - A stuck or miswired control bit between the controller and the core still passes the function rows, because a code that is wrong can still reject the image, and the reset code equals the typical tuned code.
     - high
     - The system bench loads the complement of the tuned word and then the word, and compares all nine control bits and the four code complements at the core's pins with each. Any difference voids the run.
     - system bench, rows function_tt and function
   * - C3
     - A dead or miswired input short or test mux passes every row.
     - medium
     - The system bench drives a signal with the short set and needs 20 dB of attenuation with 50 Ω sources. It then selects every tap, compares atest with every tapped node at DC and at three frequencies, and needs the path under 100 kΩ.
     - system bench, rows function_tt and function
   * - C4
     - Stability is judged only at the tuned code, while a tester steps through all sixteen codes and the Miller banks follow the code.
     - medium
     - The loops bench takes the worst differential and common-mode margin over codes 0, 15 and the tuned code.
     - loops bench, rows pm_diff and pm_cm
   * - C5
     - Image rejection and noise can be closed on the schematic array, while the specification takes them with the extracted array.
     - medium
     - The array is drawn in Magic from the placement script's site table, with a dummy ring and routing that gives an I bank and its Q bank the same wires. ``signoff/ossiq.toml`` gives the array its layout, so every bench that simulates ossiq_core runs on the extracted array.
     - ``signoff/ossiq_caparray.toml`` (DRC, LVS, row array_iq, fault caparray_track_end); every row of ``signoff/ossiq.toml``
   * - C6
     - The Miller zero resistors starve at ff, high RC, 85 C, 1.98 V. Their nfet gates cannot rise the 1.97 V that a first-stage node at 1.10 V needs, so the fixed group reaches 3.07 kΩ, the Miller capacitors leave the first-stage node above 25 MHz, and the loops cross at 280 MHz with 26.8° (differential, stage 1, code 0) and 24.3° (common mode, xa4).
     - high
     - A 0.42/0.25 µm pfet beside every zero-resistor unit, gated like its group, conducts only where the first-stage node sits high. The fixed group falls to 1.49 kΩ there and moves by 0.7% at most at the locked corners.
     - rows pm_diff and pm_cm of ``signoff/ossiq_crossings.toml``; loops at the locked corners
   * - C7
     - The code search chose between the two codes around 2.5 MHz by their edge error, which is not the specification's tuned code. With the closest centre, ss_cold tunes to code 1 and its lower edge is 8.7% off, because the passband was 2 to 3.5% narrower than 0.6 of its centre at every corner on top of the half-step of the code.
     - high
     - The search takes the closest centre, the lower code on a tie. The feedback, damping and input strings are 2% shorter than the cross-coupling strings (stage 1's input strings a further 3%, see L6) and the phase lead is 15% longer, so the band is 0.6 of the centre within 1% at every corner, and the cross-coupling strings are 0.5% short so that no crossing tunes to the end of the range. The lower edge at ss_cold is 4.8%, the closest edge figure to its limit.
     - rows edge_low and edge_high at every corner; a test of the code search on the ideal stand-in that fails a choice by edge error


Review of the model and the controller's sequences
--------------------------------------------------

The model and the controller were worked through in the same way as the netlists. The model takes its rates from an in-place fit of every integrator in the same ngspice run as the transistors' image rejection, so both see one mismatch draw, and it agrees with the transistors within 0.03 to 0.26 dB over the sixteen runs of the locked corners and samples (``doc/model.rst``). The controller's bench worked through every sequence that the tester may drive: words shifted in with sload raised after the last falling edge and with sload inside the low phase while sclk keeps running, the complement loaded before every word, a load after reset with no new data, a reset in the middle of a word, and sload held high while rst_n falls and rises (R4). None of them showed a fault in rtl/ossiq_ctrl.sv (``doc/controller.rst``).

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - A biquad cross-coupling string one unit short in one path takes the image rejection only to 28.7 to 29.3 dB, and the model follows it, so neither the image rejection row nor the model row catches that slip reliably.
     - low
     - The planted circuit fault shortens the stage 1 cross-coupling strings of the I path by one unit, which takes the image rejection to about 24.6 dB at every corner in the transistors and in the model alike.
     - fault ``tests/faults/stage1_cross_short.patch`` (row irr)
   * - M2
     - The tester's code search run in the model picks code 6 at tt where the transistors pick code 5. Their centres lie 60 and 62 kHz from 2.5 MHz, and the model's centre is 0.2% off, which tips the near tie.
     - low
     - None. Both codes meet every row at tt, and the search agrees at ss_hot, ss_cold and ff_cold.
     - ``make model-search`` (``doc/model.rst``), which picks the transistors' code at every corner on the current resistor strings
   * - S1
     - The stock flow buffers the code lines for their gate loads (a buf_8 on code_n), while ossiq_top takes the Yosys netlist, whose latch outputs drive those gates directly, so the routed controller and the one simulated with the core are not the same netlist.
     - low
     - None. The system bench reads the core's pins 300 ns after sload, which covers the slower edges of the unbuffered netlist, and the flow's timing covers the routed one.
     - system bench (word at the core's pins); flow rows

Review of the signed-off macro
------------------------------

The macro signed off on its four corners was reviewed again by reading every netlist, bench, test, fault, the model, the controller, the flow and the layout script, and by runs that the sign-off did not make: the loops and response benches swept over supply and temperature at every locked corner, more mismatch samples with another seed, every row on the schematic array, and the extracted array's capacitance summed by node pair.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - The locked corners put the slow transistors at 1.62 V only. At ss, high RC, 85 C, 1.8 V the stage 1 amplifiers crossed at 231 MHz with 39.4° of differential margin at code 0, and xa6 had 42.3° of common-mode margin. tt at 85 C, 1.8 V gave 44.4°, ff with low RC at -40 C, 1.62 V 44.8°.
     - high
     - The switched Miller groups take zero-resistor units of half the fixed group's width, so r_z falls by a third over the code range in place of a half. Stage 1 keeps 7.7 µm Miller units with 1.45 µm zero units, and the biquad takes 9.5 µm units with 1.2 µm (first integrator) and 1.1 µm (second) zero units, with phase-lead legs of 7.2 µm in its banks and every resistor string re-centred (Design failures, Phase margins over the range).
     - rows pm_diff and pm_cm, swept over 1.62 to 1.98 V and -40 to 85 C at tt, ss_hot and ff_cold and at the four crossings, and their stretch rows at 50°
   * - V2
     - The worse-path choice of the response bench had no test in which one path's own rejection or edges differ, so a flipped comparison passed.
     - high
     - Known-answer tests on the ideal stand-in with one path's cross-coupling and then its damping changed, I weaker and then Q, and a test that flips each comparison in a copy of the deck.
     - ``tests/test_benches.py`` (weaker image rejection, larger edge errors, better path caught)
   * - V3
     - The start-up measurement had no known-answer test. Its test then showed that under uic the transients started from the nodeset guesses, not from 0 V.
     - high
     - A stand-in core with known time constants, each case slowest once, and a case that never settles. The two transients run without uic.
     - ``tests/test_benches.py`` (start-up cases, whole window, start from zero)
   * - V4
     - No planted circuit fault was shown moving a figure of the model in CI.
     - medium
     - Row model_irr on the model's own image rejection, and a second entry of the stage 1 cross-coupling fault that fails it.
     - row model_irr; fault stage1_cross_short_model
   * - V5
     - The timing check passed a SPEF that did not match the netlist.
     - medium
     - The annotation report has its own section, and any unannotated driver other than the clock tree's two dummy loads fails the flow rows.
     - ``tests/test_flow_report.py`` with the cases in ``tests/cases``
   * - V6
     - The input short's worse path was tested with Q stronger only.
     - low
     - Both orders.
     - ``tests/test_system_bench.py``
   * - V7
     - Every channel of the array had the same track order, so two banks lay beside a shield and neighbour tracks coupled one bank to the next.
     - medium
     - The track order turns from channel to channel, odd columns are mirrored and the trunks are grouped by integrator. The bottom plates and the fixed groups lie within 1% of each other in capacitance to vss (``doc/layout.rst``).
     - rows array_plate_load, array_fixed_load, array_group_load and array_leak of ``signoff/ossiq_caparray.toml``
   * - V8
     - The planted layout fault was caught by array_iq only by chance.
     - medium
     - The open track end names lvs, and a track swap that LVS passes is planted for array_leak.
     - faults of ``signoff/ossiq_caparray.toml``
   * - V9
     - The array's area, the input load and the CMFB sense ratio in the documents did not match the netlists.
     - low
     - Corrected from runs (``doc/layout.rst``, the datasheet, ``spice/ossiq_cmfb.spice``).
     - the runs named beside each figure
   * - V10
     - Every figure rested on the extracted array, whose MIM units carry a metal 4 overlap that silicon does not have.
     - medium
     - Every locked row was also run once on the schematic array (``doc/schematic_array.rst``).
     - that record
   * - V11
     - The bias reference's V_GS/R loop had no stability check.
     - low
     - A loop-gain bench on a copy of ossiq_bias with probes at the gates of mvgs and mpref.
     - row bias_pm, swept over supply and temperature at every locked corner and crossing
   * - V12
     - The datasheet did not say that noise is referred through one real I input, or that IM3 is taken with two tones of 350 mVpp each.
     - low
     - Stated in the datasheet.
     - the datasheet's rows
   * - V13
     - The stretch aim of 30 dB image rejection is missed in some samples.
     - low
     - None, a goal and not a repair. It is printed as row irr_stretch.
     - row irr_stretch

Review of power-down and the tuning loop
----------------------------------------

Power-down and the tuning loop change the architecture, so both were worked through in the same way before and while they were built, with one-device decks and the new benches. The failing cases below were shown by those runs or by hand calculation.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - Each opamp's start-up detector load (pfet 0.42/8 µm, gate on vss) draws 2.17 µA at ff, 85 C, 1.98 V (operating point of the single device), so the six alone give 13 µA in power-down against 1 µA.
     - high
     - The detector load's gate moved to ``pd``, and a small nfet holds the detector node low in power-down, so the clamps stay off.
     - standby bench, row standby_current_leaky
   * - T2
     - With the tails and sinks off but the first-stage loads also off, the drivers' gates float, and outputs held by a switch form a path from vdd through a driver that leakage turns on.
     - high
     - The CMFB pulls the load gates low in power-down, so the first-stage nodes sit at vdd and the drivers are off.
     - standby bench at every corner
   * - T3
     - A pfet of 0.15 µm length leaks about 57 nA a micron at ff, 85 C, 1.98 V, so the input short's 16 µm driver and the new switches alone exceed the standby limit.
     - high
     - Every pfet that conducts across the supply in power-down is 0.25 µm long.
     - row standby_current_leaky
   * - T4
     - A search that keeps a trial bit while the count is under the target returns the largest code below the target, which is half a step off the closest centre on average.
     - medium
     - The replica's bank is (14.5 + code) units against the filter's (15 + code), so the threshold falls half a step between codes.
     - tuning bench, row tuning_code
   * - T5
     - One code step is about 4.8% of the period near the middle of the range. A count over two replica periods resolves 3% and cannot place the threshold.
     - medium
     - 16 periods of about 1 µs against 62.5 ns give about 256 counts, 0.4% a count, and the background band is 3 counts.
     - controller bench, searches at 35 RC points and drifts
   * - T6
     - A background loop that measures only its own code cannot tell when a step up is due, and one that steps whenever the count crosses the target toggles on a drift that stops at a boundary.
     - medium
     - Each check measures the current code and, only if no step down is due, the next code up, and a step needs the count outside a band of 3 counts.
     - controller bench, drift up, down and stopped
   * - T7
     - The loop's code reaches the static code lines from the refclk domain while the tester's latch drives them from the sclk domain.
     - medium
     - Synchronised load and request events, and a mux from the loop's register and the latch selected by the force bit, so forced codes work with refclk stopped.
     - controller bench and reset test, flow with refclk at 16 MHz
   * - T8
     - The replica's period misses the filter's effective RC by the opamps' share of the filter's capacitance, which moves with the corner.
     - medium
     - None yet. The loop takes one code high at ss_cold_low_rc and one code low at ss_cold (T10).
     - tuning bench at every corner and crossing, ``signoff/pending``
   * - T9
     - The whole macro with the loop at transistor level needs about 75 µs of transient with a 4335-transistor controller, many times the sign-off's CPU budget.
     - medium
     - The system bench keeps the code forced with refclk held low, the loop is checked on a real-number replica and on the replica's transistor-level periods apart.
     - ``signoff/pending``, system_loop
   * - T10
     - At ss_cold the loop's code 1, and a code held from 27 C to -40 C, miss the lower-edge limit (5.88%).
     - medium
     - Datasheet: the tester tunes with force set, again when the temperature moves.
     - datasheet, Tuning
