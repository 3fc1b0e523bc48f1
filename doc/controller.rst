Test controller
===============

``ossiq_ctrl`` (``rtl/ossiq_ctrl.sv``) lets a production tester set the capacitor bank code, the input short and the test mux select through a serial port, and runs a tuning loop in the background that finds the bank code from a replica oscillator counted against the radio's 16 MHz crystal clock. A 12-bit shift register clocked on the rising edge of ``sclk`` takes ``sdi`` in MSB first, and ``sdo`` is its last stage. A load latch is transparent while ``sload`` is high and holds the control word. ``rst_n`` is asynchronous and active low, and sets both the shift register and the latch to the reset word, so a load with no new data after reset keeps the reset state. The bank code on ``code`` is the word's own code while the word's force bit is set, as after reset, and the loop's code while it is clear. ``code_n`` is the complement of ``code`` for the pfets of the bank switches.

The build synthesises the controller with Yosys (``tools/ctrl_synth.tcl``) into the netlist that ``ossiq_top`` includes. The OpenROAD flow below places and routes the same RTL on its own, to show that it closes timing and routing on sky130hd. Its netlist is not the one in ``ossiq_top``.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - ``rst_n``
     - input
     - asynchronous reset, active low
   * - ``sclk``
     - input
     - shift clock, up to 50 MHz
   * - ``sdi``
     - input
     - serial data in, MSB first
   * - ``sload``
     - input
     - latch enable, transparent while high
   * - ``sdo``
     - output
     - last stage of the shift register
   * - ``refclk``
     - input
     - the radio's 16 MHz crystal clock
   * - ``pd``
     - input
     - power-down from the sequencer, active high, held for at least two ``refclk`` periods
   * - ``rclk``
     - input
     - replica oscillator output, asynchronous to ``refclk``, period about 0.7 to 1.4 µs
   * - ``ren``
     - output
     - replica enable, high only while the loop measures
   * - ``trial[3:0]``, ``trial_n[3:0]``
     - output
     - the replica's trial code and its complement, static levels to its capacitor bank
   * - ``code[3:0]``, ``code_n[3:0]``
     - output
     - capacitor bank code and its complement
   * - ``short``
     - output
     - input short
   * - ``sel[3:0]``
     - output
     - test mux select

The subcircuit ``ossiq_ctrl`` in ``build/ossiq_ctrl.spice`` has its ports in the order ``rst_n sclk sdi sload sdo refclk pd rclk ren trial0 trial1 trial2 trial3 trial_n0 trial_n1 trial_n2 trial_n3 code0 code1 code2 code3 code_n0 code_n1 code_n2 code_n3 short sel0 sel1 sel2 sel3 vdd vss``.

Register map
------------

The control word is 12 bits long, and bit 11 is shifted in first.

.. list-table::
   :header-rows: 1

   * - Latch bits
     - Field
     - Reset
     - Meaning
   * - 11
     - ``force``
     - 1
     - the filter takes the word's code; when clear it takes the loop's code
   * - 10
     - ``background``
     - 0
     - background checks at the interval below
   * - 9
     - ``request``
     - 0
     - a load with this bit set starts one search
   * - 8:5
     - ``code``
     - 6
     - capacitor bank code while forced
   * - 4
     - ``short``
     - 0
     - inputs shorted
   * - 3:0
     - ``sel``
     - 0
     - test tap: 0 and 15 off, 1 to 4 stage 1 (I+, I-, Q+, Q-), 5 to 8 int1, 9 to 12 outputs, 13 vcm, 14 bias mirror leg

The reset word is ``0x8c0``: forced, code 6, loop idle and the replica off. The loop's own code also resets to 6, so clearing ``force`` before the first search leaves the filter on code 6. A request bit is acted on at each load that carries it, and a request during a search starts the search again. The loop runs whether or not ``force`` is set, so its result can be read while the tester holds a code of its own.

Status read-back
----------------

Each rising edge of ``sload`` asks the ``refclk`` side for a snapshot of the status word, which is taken within four ``refclk`` periods (250 ns) and held until the next load. The first rising ``sclk`` edge after a load copies the snapshot into bits 11:1 of the shift register as ``sdi`` enters bit 0, so the next word shifts the status out on ``sdo`` in place of the word just loaded.

.. list-table:: Status word, read MSB first
   :header-rows: 1

   * - Status bit
     - Field
     - Meaning
   * - 10:7
     - ``loop_code``
     - the loop's code
   * - 6
     - ``busy``
     - a search is running
   * - 5
     - ``valid``
     - a search has ended since reset
   * - 4
     - ``background``
     - background checks enabled, as seen on the ``refclk`` side
   * - 3
     - ``pd``
     - power-down, as seen on the ``refclk`` side
   * - 2:0
     -
     - read as 0

The loop's code is read with the sequence below, which leaves every setting as it was when the word shifted in is the current control word with ``request`` clear.

.. list-table:: Read sequence
   :header-rows: 1

   * - Step
     - Action
     - sdo
   * - 1
     - shift in the current control word and raise ``sload``, which takes the snapshot
     - the bits of the last status read, not used
   * - 2
     - hold ``sclk`` low for at least 500 ns with ``refclk`` running
     -
   * - 3
     - shift in the same word again, twelve rising edges
     - after rising edge k (1 to 11) ``sdo`` carries status bit 11 - k, read on the falling edge that follows
   * - 4
     - raise ``sload``
     - after the twelfth edge ``sdo`` carries the first bit of the word

Before the first edge of step 3 ``sdo`` still carries bit 11 of the word loaded in step 1. After reset, a load with no bit shifted since reset asks for no capture, and the shift register then shifts out the reset word. A word shifted in less than 500 ns after its load is loaded correctly, but the bits it shifts out are then not a valid status.

Serial timing
-------------

A word is shifted in with twelve ``sclk`` pulses and loaded with one ``sload`` pulse while ``sclk`` is low. ``sclk`` may stop low during the load or keep running. The times below are at the pins and are the ones that the flow's constraints (``flow/constraint.sdc``) time.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Value
   * - ``sclk`` period
     - at least 20 ns
   * - ``sdi`` and ``rst_n`` change after a falling ``sclk`` edge
     - 2 to 4 ns
   * - ``sdo`` valid before the next falling ``sclk`` edge, tester setup
     - 4 ns
   * - ``sload`` rise after the last falling ``sclk`` edge
     - at least 2 ns
   * - ``sload`` fall before the next rising ``sclk`` edge
     - at least 2 ns
   * - ``code``, ``code_n``, ``short`` and ``sel`` settled after ``sload`` rises or after a ``refclk`` edge
     - at most 10 ns
   * - ``sclk`` low after a load whose status is read
     - at least 500 ns

``sdi`` is sampled on the rising edge of ``sclk``, and ``sdo`` changes just after it, so the tester reads ``sdo`` on the falling edge. ``rst_n`` may rise while ``sload`` is high. The latch is then transparent to a shift register that holds the reset word as well, so the outputs keep the reset state. The forced code does not need ``refclk``, so a tester can load codes with the crystal clock stopped.

Tuning loop
-----------

The loop measures the replica's period at a trial code by counting whole ``refclk`` cycles over 16 replica periods. ``rclk`` enters through two flops, and a third gives its rising edges. After ``ren`` rises or the trial code changes, the first two whole periods are discarded together with the partial one before them, so a measurement takes 19 replica periods, about 14 to 27 µs. A count that reaches 1023 ends the measurement as too slow, so a replica that never toggles cannot hang the loop. The replica's period grows with its code, and the tuned code is the highest one whose count is at most ``TARGET``.

A search sets the trial bits from the MSB. A trial bit is kept when the count at the trial code is at most ``TARGET``, and after the fourth measurement the result becomes the loop's code and ``valid`` is set. A search takes four measurements, under 160 µs over the replica's range. ``ren`` stays high from the first trial to the last.

With ``background`` set, a check starts every ``INTERVAL`` cycles of ``refclk`` while the loop is idle. It measures at the loop's code c. If the count is above ``TARGET + HYSTERESIS`` and c is above 0, the code steps to c - 1. Otherwise the check measures at c + 1, and if that count is at most ``TARGET - HYSTERESIS`` and c is below 15, the code steps to c + 1. A check therefore moves the code by one step at most, once an interval, and no step is taken while the count lies inside the band. One code step moves the count by about 12 near the middle of the range, so a hysteresis of 3 counts keeps the count's own ±1 from toggling the code while letting the code sit at most a quarter of a step further from the search's result.

While ``pd`` is high, ``ren`` falls at once through a gate and the loop pauses on its next ``refclk`` edges. The loop's code and the state of a search are kept, the interval timer holds, and the measurement that was running starts again from its discarded periods when ``pd`` falls. A ``pd`` pulse shorter than two ``refclk`` periods can be missed by the synchroniser and leaves a measurement that counts the gap, so the sequencer holds ``pd`` for longer.

.. list-table:: Loop parameters, at the top of ``rtl/ossiq_ctrl.sv``
   :header-rows: 1

   * - Parameter
     - Value
     - Meaning
   * - ``TARGET``
     - 259
     - count half a code above the tuned code at tt, from the replica's transistor-level periods (Tuning replica)
   * - ``PERIODS``
     - 16
     - replica periods counted in one measurement
   * - ``DISCARD``
     - 2
     - whole replica periods discarded after ``ren`` rises or the trial code changes
   * - ``HYSTERESIS``
     - 3
     - counts either side of ``TARGET``
   * - ``INTERVAL``
     - 65536
     - background interval in ``refclk`` cycles (4.1 ms), a parameter that the bench overrides

Clock domains
-------------

The serial port runs on ``sclk`` and ``sload``, and the loop on ``refclk``, with no phase relation between them. Every crossing has a structure of its own:

* The loop's reset is a two-flop synchroniser on ``refclk``, cleared at once by ``rst_n`` and released on a ``refclk`` edge.
* A load and a request each toggle a flop on the rising edge of ``sload``. Each toggle crosses through two flops, and a change seen on the ``refclk`` side takes the status snapshot or starts a search. A single toggling bit cannot be caught half-changed, and every request is served, however short ``sload`` is.
* The latched ``background`` bit is a level and crosses through two flops. ``pd`` does the same, and ``rclk`` as above.
* The snapshot is written only in the first 250 ns after ``sload`` rises, and the read sequence keeps ``sclk`` low for 500 ns, so the ``sclk`` edge that copies it sees settled bits.
* The loop's code is a ``refclk`` register and changes in one edge, once at the end of a search or a check. The code outputs are a two-input multiplexer from that register and from the latch, selected by the latched ``force`` bit, so while ``force`` is steady each output line makes at most one transition per change and never glitches. The trial lines come from a register of their own, and ``ren`` from a register gated by ``pd``.

A change of ``force`` happens only at a load, where the code moves from one source to the other as it does at any load.

Bench
-----

``tb/ctrl_bench.sv`` is a self-checking testbench around the RTL, the real-number model of the filter (``model/ossiq_filter.sv``) and a real-number model of the replica (``model/ossiq_replica.sv``), driven through the serial port at 50 MHz with ``sdi`` and ``sload`` moved 2 ns clear of the ``sclk`` edges. After each rising edge it checks ``sdo`` against its own model of the shift register, status captures included, and the code, short and select lines against the last word loaded and the loop's code. It counts failures and prints each one. ``tools/ctrl_bench.py bench`` compiles and runs it in Icarus and prints ``failures``. It exits non-zero if Icarus fails or the bench does not reach its end.

The replica model toggles ``rclk`` while ``ren`` is high with the period rc · T_UNIT · (14.5 + code), T_UNIT being 49.6 ns, the unit period of the replica's schematic at tt. Its RC factor rc is set by the bench, and can drift at a set rate, which goes on while the replica is off. Each time it is enabled it starts after a delay drawn from a fixed seed, so its edges keep no fixed phase to ``refclk``. With 16 periods of a 62.5 ns clock the count is 12.70 · rc · (14.5 + code), 260 at code 6 and rc 1.

The sequences are, in order:

1. Power-up with ``rst_n`` asserted, then a load after reset with no new data, which must keep the reset word.
2. A first word shifted in, with the reset word leaving on ``sdo``, and ``refclk`` stopped until step 7, so the loop stays in reset on code 6.
3. Twenty-three words (all zeros, all ones, both alternating patterns, the reset word, each one-hot word and six pseudo-random words), each loaded after its complement so that every latch bit and shift stage moves both ways. Loads alternate between ``sload`` raised after the last falling edge with ``sclk`` stopped, and ``sload`` pulsed in the low phase after the last rising edge while ``sclk`` keeps running. In the running case the next word's bits must not reach the latch. Words with ``force`` clear must show the loop's code 6.
4. ``rst_n`` asserted in the middle of a word with no ``sclk`` edge, followed by a load with no new data.
5. ``sload`` high while ``rst_n`` falls and rises, then dropped and followed by a new word.
6. The model's response to the loaded code and short, from quadrature tones of 0.1 V through the filter model with its plan values. The gain is the output's component at the drive's own frequency over whole cycles after 3 us of settling. The filter model's steps are then stopped for the rest of the run, which needs no filter.
7. A reset, ``refclk`` started, and the status read after reset.
8. Searches at 29 values of rc from 0.70 to 1.40 and six more near the edge between codes 6 and 7. Each result must be one of the codes that the search rule gives on the model's own periods, counted within one of their real value, so a count within one of ``TARGET`` may go either way.
9. The status read after a search, a forced code 11 on the pins while the loop holds its own, and a search with ``force`` set, which must leave the pins still.
10. ``pd`` raised in the middle of a search: ``ren`` must fall within 2 ns, the status read in power-down must show ``busy`` and ``pd``, and the code must hold for 20 µs. The search must then end on a code the rule allows.
11. Background checks with the interval shortened to 2000 cycles (125 µs): rc held at 1 for six intervals, a drift up at 0.1 per ms to 1.25, a drift down to 0.80, a fast drift at 1 per ms to 1.20, and a step to the rc at which the count at code 6 is half a count over ``TARGET``. After each drift the code must hold for four to twelve intervals and lie inside the band.
12. ``pd`` in background mode: no check for three intervals and the code held, then checks again. Last, ``background`` cleared, after which no check may start.

Beside these, monitors check on every change that ``trial_n`` is the complement of ``trial``, that ``rclk`` rises only while ``ren`` is high, that every trial not cut short by ``pd`` lasts exactly 19 replica rises, that checks start exactly one interval apart, and that each background step moves the code by one, comes at most once between two check starts, and is due by the rule on the model's count, within 2.5 counts during a drift.

The model checks are the same as before the loop was added.

.. list-table::
   :header-rows: 1

   * - Model check
     - Limit
     - Result
   * - gain at +2.5 MHz, code 6
     - 5 to 7 dB
     - 6.02 dB
   * - image rejection at 2.5 MHz, code 6
     - at least 28 dB
     - 31.38 dB
   * - rise at +4.5 MHz from code 6 to code 0 (the centre moves up)
     - at least 4 dB
     - 8.16 dB
   * - fall at +3.5 MHz from code 6 to code 15 (the centre moves down)
     - at least 4 dB
     - 13.14 dB
   * - gain at +2.5 MHz with the short on
     - at most -40 dB
     - -150 dB
   * - gain at +2.5 MHz with the short off again
     - 5 to 7 dB
     - 6.02 dB

Together the two code steps change every code bit. The bench makes 12122 checks and finds no failure on the RTL, in about 9 s of CPU (``python3 tools/ctrl_bench.py bench``). The search ends on codes 15 at rc 0.70, 6 at rc 1.0 and 0 from rc 1.35 up, and the background run takes 23 steps, 4 on the upward drift, 9 on the downward one, 8 on the fast one and 2 after the step to the band edge, with none while rc is held. Two planted faults are caught by the row ``logic_bench``. ``tests/faults/ctrl_shift_reset_zero.patch`` clears the shift register to zero on reset while the latch still takes the reset word, and the bench finds 17 failures. ``tests/faults/ctrl_search_inverted.patch`` keeps a trial bit when the count is above ``TARGET``, and the bench finds 103 failures. With the hysteresis set to 0 in a copy of the RTL, the bench finds the code toggling between 5 and 6 at the last rc point.

Reset test
----------

``tb/ctrl_reset.sv`` starts with every input unknown and asserts ``rst_n``. For 400 steps of 1 to 4 ns it then drives ``sclk``, ``sdi``, ``sload``, ``refclk``, ``pd`` and ``rclk`` to random levels among 0, 1, x and z from a fixed seed, and samples the 23 output bits after every step. It then releases ``rst_n`` with ``sclk``, ``sload``, ``pd`` and ``refclk`` low and ``sdi`` and ``rclk`` still unknown, starts ``refclk``, shifts in and loads a known word, and loads a word with ``force`` clear and ``request`` set while ``rclk`` runs at 1 µs, so that ``ren``, the trial lines and the loop's code on ``code`` move through a whole search. Any output bit found unknown is counted once. ``tools/ctrl_bench.py reset`` runs it on the RTL and on the Yosys netlist (``build/ossiq_ctrl.v``, made by ``make ctrl``) with the kit's functional cell models (``FUNCTIONAL`` and a unit delay per cell), which run in Icarus. It prints ``unknown_outputs`` as the sum of both runs. Both runs find no unknown output in 847 samples, in about 1 s of CPU together.

Flow
----

``flow/run.sh`` takes ``ossiq_ctrl`` through the stock OpenROAD flow in ``$FLOW_HOME`` on the platform sky130hd in a work folder of its own (``build/flow``, or the bench's folder under sign-off). It then times the routed netlist and its extracted parasitics in OpenSTA, once with the slow Liberty (``ss_100C_1v60``) and once with the fast Liberty (``ff_n40C_1v95``), one corner loaded at a time, and reads the router's log and both timing reports with ``tools/flow_report.py``. ``flow/config.mk`` gives the flow both corners to repair (``CORNERS = slow fast``) with a hold margin of 0.1 ns. Timing repair after the clock tree runs in ``flow/post_cts.tcl``, after the SDC is read again with the tree built, and ``conb_1`` is padded before each legalisation. The flow maps no adders and its clock tree has no dummy loads, so that every driver in the routed netlist drives a net (Design failures, Routed controller with undriven outputs). The die is 100 by 100 um, grown from 60 by 60 um for the loop, which has about nine times the cell area of the serial port alone.

OpenSTA's annotation report (``report_parasitic_annotation -report_unannotated``) has a section of its own in each timing log, after the SPEF is read. ``tools/flow_report.py`` fails the run on any driver that the SPEF leaves wholly or partly without parasitics, except the outputs of the clock tree's two dummy loads (``clkload0`` and ``clkload1``, each a ``clkbuf_1`` whose output drives no net), which the current flow no longer inserts. A SPEF that does not match the routed netlist therefore cannot give slack without wires. In ``make flow`` on commit ef0be77 both corners listed exactly these two drivers, and with the wires of one net (``net18``, from ``place18``) taken out of the SPEF the slow corner still gave 3.084 ns of setup slack, which the check now refuses.

The constraints time ``sload`` as a second clock of the ``sclk`` period that is high from 12 to 18 ns, inside the ``sclk`` low phase with the 2 ns gaps of the serial timing. The latch hold check then covers the next rising ``sclk`` edge after ``sload`` falls. ``refclk`` is a 62.5 ns clock in a group of its own, asynchronous to ``sclk`` and ``sload``, for the reasons under Clock domains. ``pd`` and ``rclk`` are given an input delay on ``refclk`` only so that their paths have a start, and their paths to registers are false paths, because they enter through synchronisers. The recovery and removal checks of ``rst_n`` at the two load toggles are not timed, because the toggles keep their state at the first load after reset (Design failures, Reset recovery of the load toggles against sload). The static outputs (``code``, ``code_n``, ``short``, ``sel``, ``ren``, ``trial`` and ``trial_n``) carry a 10 ns bound from the latch or from a ``refclk`` register and no hold check. ``code_n`` is loaded with 3 pF and ``code`` with 0.6 pF, the estimated gate loads of the bank switches, ``trial_n`` with 0.3 pF and ``trial`` with 0.1 pF for the replica's one bank, and every input is driven by a ``buf_2``. Derates of 0.95 (early) and 1.05 (late) apply to every cell and net.

The figures below come from ``signoff sim signoff/ossiq.toml flow --corner tt`` on the commit that added the loop, and ``bash flow/run.sh`` in a work folder of its own gave the same figures. The flow took 358 s of CPU, against 63 s for the serial port alone, most of it in pin access and routing (98 s in global routing and 175 s in detailed routing).

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Worst path
   * - route violations (detailed routing and antenna)
     - 0
     -
   * - setup slack, slow
     - 3.357 ns
     - ``rst_n`` recovery at the ``force`` latch against the fall of ``sload``
   * - hold slack, slow
     - 0.357 ns
     - removal of the loop's synchronised reset at a timer flop
   * - setup slack, fast
     - 3.777 ns
     - ``rst_n`` recovery at the ``force`` latch against the fall of ``sload``
   * - hold slack, fast
     - 0.163 ns
     - removal of the loop's synchronised reset at a timer flop

The routed block has 411 instances and 4937 um² of cells other than fill, 63% of the 90 by 90 um core. Yosys alone (``make ctrl``) maps the controller onto 356 cells of 3854 um², 97 of them flip-flops and latches. The flow's ``make lvs`` fails as installed and is not run, so the routed layout is not compared with its netlist.
