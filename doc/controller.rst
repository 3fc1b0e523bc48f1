Test controller
===============

``ossiq_ctrl`` (``rtl/ossiq_ctrl.sv``) lets a production tester set the capacitor bank code, the input short and the test mux select through a serial port. A 9-bit shift register clocked on the rising edge of ``sclk`` takes ``sdi`` in MSB first, and ``sdo`` is its last stage. A load latch is transparent while ``sload`` is high and drives the outputs. ``rst_n`` is asynchronous and active low, and sets both the shift register and the latch to the reset word, so a load with no new data after reset keeps the reset state. ``code_n`` is the complement of ``code`` for the pfets of the bank switches.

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
   * - ``code[3:0]``, ``code_n[3:0]``
     - output
     - capacitor bank code and its complement
   * - ``short``
     - output
     - input short
   * - ``sel[3:0]``
     - output
     - test mux select

Register map
------------

.. list-table::
   :header-rows: 1

   * - Latch bits
     - Field
     - Reset
     - Meaning
   * - 8:5
     - ``code``
     - 6
     - capacitor bank code
   * - 4
     - ``short``
     - 0
     - inputs shorted
   * - 3:0
     - ``sel``
     - 0
     - test tap: 0 and 15 off, 1 to 4 stage 1 (I+, I-, Q+, Q-), 5 to 8 int1, 9 to 12 outputs, 13 vcm, 14 bias mirror leg

The reset word is ``0x0c0``. Bit 8 is shifted in first, so after nine rising edges the first bit sent lies in bit 8 and appears on ``sdo``.

Serial timing
-------------

A word is shifted in with nine ``sclk`` pulses and loaded with one ``sload`` pulse while ``sclk`` is low. ``sclk`` may stop low during the load or keep running. The times below are at the pins and are the ones that the flow's constraints (``flow/constraint.sdc``) time.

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
   * - ``code``, ``code_n``, ``short`` and ``sel`` settled after ``sload`` rises
     - at most 10 ns

``sdi`` is sampled on the rising edge of ``sclk``, and ``sdo`` changes just after it, so the tester reads ``sdo`` on the falling edge. ``rst_n`` may rise while ``sload`` is high. The latch is then transparent to a shift register that holds the reset word as well, so the outputs keep the reset state.

Bench
-----

``tb/ctrl_bench.sv`` is a self-checking testbench around the RTL and the real-number model of the filter (``model/ossiq_filter.sv``), driven through the serial port at 50 MHz with ``sdi`` and ``sload`` moved 2 ns clear of the ``sclk`` edges. After each rising edge it checks ``sdo`` against the bit shifted in nine edges earlier, and the latch against the last word loaded. After each load it checks every latch bit and ``code_n``. It counts failures and prints each one. ``tools/ctrl_bench.py bench`` compiles and runs it in Icarus and prints ``failures``. It exits non-zero if Icarus fails or the bench does not reach its end. The sequences are, in order:

1. Power-up with ``rst_n`` asserted, then a load after reset with no new data, which must keep the reset word.
2. A first word shifted in, with the reset word leaving on ``sdo``.
3. Twenty words (all zeros, all ones, both alternating patterns, the reset word, each one-hot word and six pseudo-random words), each loaded after its complement so that every latch bit and shift stage moves both ways. Loads alternate between ``sload`` raised after the last falling edge with ``sclk`` stopped, and ``sload`` pulsed in the low phase after the last rising edge while ``sclk`` keeps running. In the running case the next word's bits must not reach the latch.
4. ``rst_n`` asserted in the middle of a word with no ``sclk`` edge, followed by a load with no new data.
5. ``sload`` high while ``rst_n`` falls and rises, then dropped and followed by a new word.
6. The model's response to the loaded code and short, from quadrature tones of 0.1 V through the model with its plan values. The gain is the output's component at the drive's own frequency over whole cycles after 3 us of settling.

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

Together the two code steps change every code bit. The bench makes 1556 checks and finds no failure on the RTL, in about 3 s of CPU. The planted fault ``tests/faults/ctrl_shift_reset_zero.patch`` clears the shift register to zero on reset while the latch still takes the reset word. The bench then finds 72 failures, and the row ``logic_bench`` fails.

Reset test
----------

``tb/ctrl_reset.sv`` starts with every input unknown and asserts ``rst_n``. For 400 steps of 1 to 4 ns it then drives ``sclk``, ``sdi`` and ``sload`` to random levels among 0, 1, x and z from a fixed seed, and samples the 14 output bits after every step. It then releases ``rst_n`` with ``sclk`` and ``sload`` low and ``sdi`` still unknown, shifts in and loads a known word, and samples again. Any output bit found unknown is counted once. ``tools/ctrl_bench.py reset`` runs it on the RTL and on the Yosys netlist (``build/ossiq_ctrl.v``, made by ``make ctrl``) with the kit's functional cell models (``FUNCTIONAL`` and a unit delay per cell), which run in Icarus. It prints ``unknown_outputs`` as the sum of both runs. Both runs find no unknown output in 421 samples, in about 1 s of CPU together.

Flow
----

``flow/run.sh`` takes ``ossiq_ctrl`` through the stock OpenROAD flow in ``$FLOW_HOME`` on the platform sky130hd in a work folder of its own (``build/flow``, or the bench's folder under sign-off). It then times the routed netlist and its extracted parasitics in OpenSTA, once with the slow Liberty (``ss_100C_1v60``) and once with the fast Liberty (``ff_n40C_1v95``), one corner loaded at a time, and reads the router's log and both timing reports with ``tools/flow_report.py``. ``flow/config.mk`` gives the flow both corners to repair (``CORNERS = slow fast``) with a hold margin of 0.1 ns. Timing repair after the clock tree runs in ``flow/post_cts.tcl``, after the SDC is read again with the tree built, and ``conb_1`` is padded before each legalisation. The die is 60 by 60 um.

OpenSTA's annotation report (``report_parasitic_annotation -report_unannotated``) has a section of its own in each timing log, after the SPEF is read. ``tools/flow_report.py`` fails the run on any driver that the SPEF leaves wholly or partly without parasitics, except the outputs of the clock tree's two dummy loads (``clkload0`` and ``clkload1``, each a ``clkbuf_1`` whose output drives no net). A SPEF that does not match the routed netlist therefore cannot give slack without wires. In ``make flow`` on commit ef0be77 both corners listed exactly these two drivers, and with the wires of one net (``net18``, from ``place18``) taken out of the SPEF the slow corner still gave 3.084 ns of setup slack, which the check now refuses.

The constraints time ``sload`` as a second clock of the ``sclk`` period that is high from 12 to 18 ns, inside the ``sclk`` low phase with the 2 ns gaps of the serial timing. The latch hold check then covers the next rising ``sclk`` edge after ``sload`` falls. The static outputs carry a 10 ns bound from the latch and no hold check. ``code_n`` is loaded with 3 pF and ``code`` with 0.6 pF, the estimated gate loads of the bank switches, and every input is driven by a ``buf_2``. Derates of 0.95 (early) and 1.05 (late) apply to every cell and net.

The figures below come from ``signoff sim signoff/ossiq.toml flow --corner tt``, which took 63 s of CPU. Three runs gave the same figures.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Worst path
   * - route violations (detailed routing and antenna)
     - 0
     -
   * - setup slack, slow
     - 3.084 ns
     - latch to ``code_n[0]`` against the 10 ns bound, through a ``buf_8`` into 3 pF
   * - hold slack, slow
     - 0.688 ns
     - shift register stage to stage
   * - setup slack, fast
     - 3.829 ns
     - ``rst_n`` recovery at a latch against the fall of ``sload``
   * - hold slack, fast
     - 0.211 ns
     - shift register stage to stage

The routed block has 320 instances, 744 um² of them cells other than fill (31% of the core). The flow's ``make lvs`` fails as installed and is not run, so the routed layout is not compared with its netlist.
