Ossiq datasheet
===============

Ossiq is a low-IF complex bandpass filter macro on SKY130 for the receiver of a 2.4 GHz IEEE 802.15.4 radio. It takes the I and Q outputs of a quadrature mixer, passes a 3 MHz channel centred at +2.5 MHz and rejects the image at -2.5 MHz. The filter is a third-order Butterworth lowpass prototype with a 1.5 MHz cutoff, shifted to +2.5 MHz by cross-coupling the I and Q paths, so the passband runs from 1 to 4 MHz. It is an active-RC filter built from a first-order complex stage with a gain of 2 and a complex Tow-Thomas biquad with a gain of 1, on six fully differential two-stage Miller opamps with NMOS inputs.

Every time constant is a ratio of poly resistor units and MIM capacitor units. One 4-bit bank code switches all twelve integrating capacitors and the Miller capacitors of every opamp, so one code sets the centre frequency and the opamps' excess phase together at each process corner and temperature. The rows hold at the code tuned at the part's own supply and temperature, which the tester finds and loads through the serial port. A code found at room temperature and held to -40 C, 1.62 V misses the lower-edge limit at ss_cold and at tt, so the code is found again when the temperature moves (Tuning). An input short, an analog test mux to one pad and the serial test controller give a production tester access to the code and to internal nodes.

.. code-block:: text

                    ossiq_top
     +-----------------------------------------------------------------------+
     |  ossiq_core                                                           |
     |             +---------+      +----------------+     +-------------+   |
     | in_i  ---+--| stage1 I|--+-->| biquad int1 I  |---->| int2 I      |---+--> out_i
     |          |  +---------+  x   +----------------+  x  +-------------+   |
     | in_q  ---+--| stage1 Q|--+-->| biquad int1 Q  |---->| int2 Q      |---+--> out_q
     |   inshort   +---------+      +----------------+     +-------------+   |
     |             4 capbanks        caparray: 8 banks, one common-centroid  |
     |  bias (constant gm, start-up) -> opamps        atest mux -------------+--> atest
     +-----------------------------------------------------------------------+
     |  ossiq_ctrl: shift register, load latch -> code[3:0], short, sel[3:0] |
     +-----------------------------------------------------------------------+
        rst_n sclk sdi sload                                   sdo
     (x: I/Q cross-coupling resistors)

The filter output is the second integrator of the biquad. The six opamps are drawn as two cells, one for stage 1 and one for the biquad, and the biquad's eight capacitor banks are one common-centroid MIM array. Both are drawn and extracted (Capacitor array layout, Opamp layout), and the other blocks are simulated from their schematics. The controller is synthesised from SystemVerilog onto sky130_fd_sc_hd cells.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - ``vdd``, ``vss``
     - supply
     - shared by the analog blocks and the controller
   * - ``inip``, ``inin``, ``inqp``, ``inqn``
     - input
     - I and Q inputs, differential, 6.46 kΩ differential load at low frequency and 6.32 kΩ at 2.5 MHz (tt, code 5)
   * - ``outip``, ``outin``, ``outqp``, ``outqn``
     - output
     - I and Q outputs, differential
   * - ``vcm``
     - input
     - common-mode reference for the inputs, outputs and virtual grounds, draws no DC current
   * - ``atest``
     - output
     - analog test pad
   * - ``rst_n``
     - input
     - asynchronous reset, active low
   * - ``sclk``
     - input
     - shift clock
   * - ``sdi``
     - input
     - serial data in, MSB first
   * - ``sload``
     - input
     - latch enable, transparent while high
   * - ``sdo``
     - output
     - serial data out, the last stage of the shift register
   * - ``pd``
     - input
     - power-down from the radio's sequencer, active high, full swing; the code is kept (Power-down)
   * - ``refclk``
     - input
     - the radio's 16 MHz crystal clock for the tuning loop; may stop while the code is forced, and should be stopped in power-down (Automatic tuning)

The input load is the differential impedance at the pins under a differential I drive, from an AC analysis of ``ossiq_core`` at tt and code 5 on the netlists of commit 52db48e (schematic blocks, extracted array), made with a copy of the response deck.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Value
   * - supply ``vdd``
     - 1.62 to 1.98 V
   * - temperature
     - -40 to 85 C
   * - ``vcm``
     - 1.0 V
   * - input and output common mode
     - equal to ``vcm``
   * - output level, two tones together
     - up to 700 mVpp differential
   * - logic inputs
     - CMOS levels at ``vdd``

The figures on this page were simulated with the loads below, and a design that integrates the macro should stay within them.

.. list-table::
   :header-rows: 1

   * - Pin
     - Source or load in the testbenches
   * - ``inip``, ``inin``, ``inqp``, ``inqn``
     - 50 Ω source a pin
   * - ``vcm``
     - 1.0 V through 1 kΩ
   * - ``outip``, ``outin``, ``outqp``, ``outqn``
     - 2 pF to ``vss`` a pin and 20 kΩ across each pair
   * - ``atest``
     - 10 pF and 1 MΩ to ``vss``
   * - ``rst_n``, ``sclk``, ``sdi``, ``sload``
     - 1 ns edges, 50 Ω source in the system bench

The macro is judged at four corners of process, supply, temperature and passives.

.. list-table::
   :header-rows: 1

   * - Corner
     - Transistors
     - Supply
     - Temperature
     - Resistors and capacitors
   * - tt
     - tt
     - 1.8 V
     - 27 C
     - nominal
   * - ss_hot
     - ss
     - 1.62 V
     - 85 C
     - high
   * - ss_cold
     - ss
     - 1.62 V
     - -40 C
     - high
   * - ff_cold
     - ff
     - 1.98 V
     - -40 C
     - low

Performance
-----------

The figures below come from ``.ci/run`` on a clean clone of commit a4c9b74 (2026-12-23). The power-down switches and the larger controller add devices to every netlist, which moves each mismatch sample's draw, so the worst image rejection and offset samples differ from the earlier run of commit 6020037 (29.36 dB and 6.10 mV). Every figure but the model's rows is from transistors, with the six opamps and the biquad's capacitor array drawn and extracted (capacitance only) and every other block simulated from its schematic. The model rows compare the real-number model with those transistors in the same run and sample. Image rejection and offset are the worst of ten fixed-seed mismatch samples at each corner and the model rows the worst of four, and every row is taken at the tuned code of its corner. The margin rows are the worst over 1.62, 1.8 and 1.98 V and -40 and 85 C with the corner's process and passives, and ss_cold repeats ss_hot under that sweep. The operating-point rows count steps of gmin stepping, source stepping or transient operating point in the worst of ten samples, so they describe the simulation and not the circuit.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - tuned code
     - 
     - 5
     - 1
     - 2
     - 13
   * - image rejection, worst sample
     - at least 28 dB
     - 29.35
     - 30.03
     - 29.48
     - 29.58
   * - gain at +2.5 MHz
     - 5 to 7 dB
     - 5.95
     - 6.08
     - 6.10
     - 5.90
   * - lower edge error
     - at most 5%
     - 1.82
     - 1.01
     - 1.19
     - 2.22
   * - upper edge error
     - at most 5%
     - 1.92
     - 2.27
     - 3.77
     - 0.30
   * - output offset, inputs shorted, worst sample
     - at most 20 mV
     - 6.79
     - 7.09
     - 7.30
     - 6.64
   * - noise, I input, 1 to 4 MHz
     - at most 120 µV
     -
     - 110.1
     -
     -
   * - IM3, 700 mVpp output
     - at most -35 dBc
     -
     - -57.4
     - -54.1
     -
   * - supply power
     - at most 10 mW
     - 9.36
     -
     -
     -
   * - differential phase margin, worst opamp, codes 0, 15 and tuned, 1.62 to 1.98 V, -40 and 85 C
     - at least 45°
     - 54.8
     - 57.6
     - see ss_hot
     - 50.2
   * - common-mode phase margin, same
     - at least 45°
     - 56.8
     - 62.3
     - see ss_hot
     - 51.2
   * - bias reference loop margin, same sweep (own row)
     - at least 45°
     - 56.0
     - 58.2
     - see ss_hot
     - 54.7
   * - start-up settling
     - at most 20 µs
     - 0.07
     - 0.07
     - 0.10
     - 0.08
   * - whole macro in transient, code loaded serially, image rejection
     - at least 28 dB
     - 29.97
     - 30.70
     - 30.94
     - 30.23
   * - model against transistors, image rejection, worst sample (model)
     - at most 2 dB
     - 0.11
     - 0.11
     - 0.12
     - 0.13
   * - model's own image rejection, worst sample (model, own row)
     - at least 28 dB
     - 29.58
     - 30.30
     - 29.45
     - 29.76
   * - operating-point fallback steps, code search, worst sample
     - 0
     - 0
     - 0
     - 0
     - 0
   * - the same, short on and taps selected
     - 0
     - 0
     - 0
     - 0
     - 0

Image rejection is the ratio of the gains at +2.5 MHz and -2.5 MHz under quadrature drive, and the edges are the -3 dB points of the quadrature-driven gain against 1 MHz and 4 MHz. Noise is referred to the I input source with the Q input quiet and integrated over 1 to 4 MHz, at ss_hot only. That real input sees half the quadrature gain in the passband, so the figure is 6 dB higher than one referred through the complex gain. IM3 is measured at 2.2 and 2.8 MHz for quadrature tones at 2.4 and 2.6 MHz of 350 mVpp differential each at the output, 700 mVpp together, at 1.62 V. Power is the idle supply power at tt. Start-up settling is the time from the end of a supply ramp of 1 µs or 100 µs, or from outputs forced to 0 V, until the bias and the output common modes settle. The whole-macro row runs ``ossiq_top`` in transient with the tuned word shifted in through the serial port.

The filter was also run at the crossings of the supply and temperature ranges that the four corners leave out, with the transistors and passives paired the other way (Crossings). Without mismatch, every crossing tunes inside the code range and meets the gain, edge, image rejection and phase margin rows.

Bias reference loop
~~~~~~~~~~~~~~~~~~~

The V_GS/R loop that holds the second-stage current in the cold is broken at the gates of mvgs and mpref with double injection on a copy of ``ossiq_bias`` loaded by the receiver diodes (bench bias_loop). The constant-gm core's own loop gain stays between -5.5 and -4.8 dB, with no unity crossing. The table gives the worst margin of the V_GS/R loop over 1.62, 1.8 and 1.98 V and -40, 27 and 85 C at each corner, from ``signoff sim signoff/ossiq.toml bias_loop --samples 0 --at vdd=1.62,1.8,1.98 --at temp=-40,27,85`` and the same on ``signoff/ossiq_crossings.toml`` (commit 70d0708, whose ``ossiq_bias`` is the current one, schematic).

.. list-table::
   :header-rows: 1

   * - Corner
     - Worst margin
     - At
     - Unity-gain frequency there
   * - tt
     - 56.0°
     - 85 C, 1.98 V
     - 3.36 MHz
   * - ss_hot, ss_cold
     - 58.2°
     - 85 C, 1.98 V
     - 2.65 MHz
   * - ff_cold
     - 54.7°
     - 85 C, 1.98 V
     - 4.27 MHz
   * - ss_cold_nominal_rc
     - 59.2°
     - 85 C, 1.98 V
     - 3.14 MHz
   * - ss_cold_low_rc
     - 59.9°
     - 27 C, 1.98 V
     - 4.19 MHz
   * - ff_hot_low_vdd
     - 53.2°
     - 85 C, 1.98 V
     - 3.54 MHz
   * - ff_hot_high_rc
     - 51.9°
     - 85 C, 1.98 V
     - 3.01 MHz

Margins and open items
~~~~~~~~~~~~~~~~~~~~~~

Every row of the specification is met at every corner in the table's run, and both margins hold at least 50° over the whole supply and temperature range at every corner, and at every crossing but one point, where the differential margin is 49.96° (ss, low RC, 85 C, 1.98 V). The specification's stretch aim of 30 dB image rejection is missed in 17 of the 40 samples, by 0.65 dB at worst (29.35 dB at tt). The band edges are the rows closest to their limits, the upper edge 3.77% at ss_cold and the lower edge 2.22% at ff_cold against 5%, because the code step at the slow end of the range is 6% of the capacitance and the centre there can lie close to half a step from 2.5 MHz. At ss, -40 C, 1.62 V with low resistors and capacitors, a crossing and not one of the four corners, the gain is 5.48 dB against its lower limit of 5 dB, because the bank switches conduct poorly there (Design failures, Gain margin at the cold crossing with low passives).

On the schematic array with schematic opamps, recorded before the opamps were drawn, which leaves out the metal 4 overlap that the extraction counts inside every MIM unit, the lower edge misses its limit at tt (5.19%), at ff_cold (7.43%) and at three crossings, because the resistor strings were set on the drawn array that the locked rows judge (Schematic array).

The project's own open items are the lower edge on the schematic array, the bank switches' resistance in the cold (2.9 kΩ a unit at ss, -40 C, 1.62 V), the noise aim of 105 µV (110.1 µV), the opamp's DC gain against the plan's 55 dB (44.6 to 47.6 dB), the MIM overlap that the extraction counts (about 30 fF an array unit and about 5% of every Miller unit), and the stretch aims of image rejection on both arrays and of the margins on the schematic array (``signoff/pending``).

Plots
~~~~~

The plots below are simulated without mismatch, so the image response shows the filter's own rejection and the table's worst samples lie below it. ``make datasheet-plots`` draws them from the current netlists with the extracted array, at the tuned code of each corner, and puts the date of the run in each title. They were drawn from the circuits and benches of commit 52db48e, with schematic opamps, and were not drawn again for the drawn opamps. The table's tuned codes differ from them at ss_cold only (code 2 against 1).

.. image:: ossiq_response.png
   :width: 640

The response is the gain from the quadrature input to the differential I output. The wanted curve is driven with Q lagging I (+f) and the image curve with Q leading I (-f).

.. image:: ossiq_noise.png
   :width: 640

The noise density is referred to the I input source with the Q input quiet, which is the density that the noise row integrates from 1 to 4 MHz. In the passband the gain from that source is half the complex gain, and the noise of both paths reaches the I output.

Serial port
-----------

The controller holds a 12-bit shift register and a load latch. A rising edge of ``sclk`` shifts ``sdi`` in MSB first, and ``sdo`` is the last stage of the shift register. The latch is transparent while ``sload`` is high and drives the input short and the test mux select into the core, which has no logic of its own on these lines. The bank code and its complement are the word's code while ``force`` is set and the tuning loop's code while it is clear. ``rst_n`` is asynchronous and active low, and sets both the shift register and the latch to the reset word ``0x8c0`` (forced, code 6, loop idle), so a load with no new data after reset keeps the reset state.

.. list-table:: Register map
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
     - background checks of the tuning loop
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

Bit 11 is shifted in first. A word is shifted in with twelve ``sclk`` pulses and loaded with one ``sload`` pulse while ``sclk`` is low. ``sclk`` may stop low during the load or keep running. ``sdi`` is sampled on the rising edge of ``sclk`` and ``sdo`` changes just after it, so the tester reads ``sdo`` on the falling edge. The first rising edge after a load replaces the word being shifted out by the loop's status (its code, busy, valid, background and power-down), and the read sequence is given in the reference manual (Test controller, Status read-back).

.. list-table:: Serial timing at the pins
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

These times are the constraints that the controller's place-and-route flow meets at the slow and fast Liberty corners (Test controller, Flow). The routed block of that flow is not the netlist in ``ossiq_top``, which is synthesised by Yosys alone. The system bench loads words into ``ossiq_top`` at transistor level with a 20 ns ``sclk`` period and 1 ns edges, changes ``sdi`` 2 ns after each falling edge, raises ``sload`` 10 ns after the last falling edge for 20 ns, and checks the core's code, short and select lines 300 ns after ``sload`` rises.

Tuning
------

The tuned code at a corner is the single bank code whose centre frequency lies closest to 2.5 MHz, and every row above is taken at it. The centre is the mean of the two -3 dB edges of the quadrature-driven gain, taken 3 dB below the maximum of the passband. A tie goes to the lower code.

The tuned code moves with supply and temperature as well as with process. A code found at 27 C, 1.8 V and held to -40 C, 1.62 V misses the lower-edge limit, so the code is found again when the temperature moves:

.. list-table:: code found at 27 C, 1.8 V and held to -40 C, 1.62 V; ``signoff sim signoff/ossiq.toml response --samples 0`` with ``--at`` at each point, and a copy of the response deck with the code held, on commit fdbb558 (schematic blocks, extracted opamps and array); the ss_cold figure at code 2 is the clean-clone run of commit a4c9b74, the same circuit
   :header-rows: 1

   * - Process and passives
     - Code at 27 C, 1.8 V
     - Code at -40 C, 1.62 V
     - Lower edge error at -40 C, 1.62 V, own code (%)
     - The same, held code (%)
   * - ss, high (ss_cold)
     - 1
     - 2
     - 1.19
     - 5.88, over the limit of 5
   * - tt
     - 5
     - 6
     - 0.12
     - 5.10, over the limit of 5

The centre falls as the code adds capacitance, by about 3% to 7% a step, so the tester finds the code by halving the code range:

1. Drive the inputs in quadrature, with Q lagging I, and sweep the tone from 0.2 to 12 MHz, as the benches do, so that both edges are found at every code.
2. Load a word with the code under test, ``short`` at 0 and ``sel`` at 0, and take the centre from the I output.
3. Keep the half of the code range on the side of 2.5 MHz, and repeat until two neighbouring codes lie on either side of it. This takes four or five codes in place of sixteen.
4. Load the word with the code of the two whose centre lies closer to 2.5 MHz.

The residual error of the centre is at most half a step, under 3.5% at every code. The reset code 6 lies close to the tuned code at tt, and a tuned code far from 6 points to a resistor and capacitor corner, with high passives driving it down and low passives up.

.. image:: ossiq_centre.png
   :width: 640

Power-down
----------

While ``pd`` is high every bias branch is off. The bias reference, its start-up circuit and its V_GS/R loop stop, so every mirror, tail, sink, CMFB and zero-resistor bias is off. The CMFB holds each opamp's first-stage load gates low, which turns the output drivers off, and each opamp's start-up detector is disabled with its node held low. The four filter outputs are held at ``vcm`` by transmission gates, the level that the next stage expects, so the resistor network carries no current while the inputs rest at the common mode. The controller and its latch stay powered, so the code and the loop's state are kept, and the loop's replica is off. When ``pd`` falls, the reference starts by itself and the filter returns to its previous state.

.. list-table:: power-down, bench standby in ``.ci/run`` on a clean clone of commit a4c9b74 (schematic blocks, extracted opamps and array), ``rst_n`` low during the standby operating point, ``refclk`` stopped
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - ff, 85 C, 1.98 V
     - Limit
   * - standby current (µA)
     - 0.016
     - 0.031
     - 0.012
     - 0.020
     - 0.200
     - 1
   * - wake-up (µs)
     - 0.40
     - 1.20
     - 1.20
     - 0.40
     - not run
     - 20

Wake-up is the latest of three events after ``pd`` falls: the bias tap within 1% of its settled value, all twelve output and virtual-ground common modes within 5 mV, and a +2.5 MHz quadrature tone at the output within 0.2 dB of its settled level. The tone's level is counted in whole 0.4 µs cycles from the fall of ``pd``, so the figures are resolved to one cycle, and a swing inside a cycle is averaged out. The standby figure assumes ``refclk`` stopped, because a running clock would toggle the loop's flip-flops, and ``sdo`` loaded by a CMOS input only, because the reset word drives it high. The design is described in the reference manual (Power-down).

Automatic tuning
----------------

The tuning loop finds the bank code itself, as the tester's search does, from a replica of the filter's time constant. ``ossiq_replica`` is a charge-balance oscillator built from the filter's own resistor unit and MIM unit, whose period is r·C(trial), with C(trial) of (14.5 + trial) units against the filter's (15 + trial). The controller counts ``refclk`` cycles over 16 replica periods, after two periods are discarded, and keeps a trial bit of its successive-approximation search while the count is at most 259. The half unit puts the threshold half a step between two codes, so at tt, 1.8 V, 27 C, where the threshold was set, the loop takes the code whose centre lies closest to 2.5 MHz. Elsewhere in the supply and temperature range it can take the neighbouring code. At tt, 1.98 V, 27 C the replica's period at code 6 is 1014.6 ns (Tuning replica), a count of 259, so the loop takes code 6, whose centre lies 2.5% from 2.5 MHz, where code 5 lies 2.0% from it (2.4370 and 2.5491 MHz, ``signoff sim signoff/ossiq.toml response --corner tt --at vdd=1.98 --samples 0`` on commit fdbb558). The rows are met at code 6 there, with the edges 3.08% and 2.36% off (a copy of the response deck with the code held, same run conditions). In background mode the loop measures again at a fixed interval and moves its code by at most one step, and only when the count leaves a band of 3 counts about the threshold, so a temperature drift is followed without codes toggling.

A request bit of the serial word starts one search, the background bit enables the periodic checks, and the force bit selects the word's code (set) or the loop's code (clear) for the filter. The reset word forces code 6 with the loop idle, so the tester's access is unchanged. The loop's code, busy and valid flags are read back on ``sdo`` after any load (Serial port). A typical sequence after power-up is to load a word with request and background set and force clear, wait for the loop's first code (at most about 90 µs), and read the status to confirm it. The Performance rows are met at the closest-centre code, which the tester's search finds (Tuning), so a part that must meet the edge rows is tuned by the tester with force set.

Code error is the loop's code less the closest-centre code, and it is 0 where the two centres around 2.5 MHz lie equally far from it within 0.5% of 2.5 MHz, whether or not the loop's code meets the other rows.

.. list-table:: tuning bench, ``signoff sim`` of ``tuning`` on ``signoff/ossiq.toml`` and ``signoff/ossiq_crossings.toml`` (schematic replica, extracted opamps and array, the controller's rule applied to the replica's transistor-level periods)
   :header-rows: 1

   * - Corner
     - Loop code
     - Closest-centre code
     - Code error
     - Lock (µs)
     - Replica current (µA)
   * - tt
     - 5
     - 5
     - 0
     - 74.6
     - 48.3
   * - ss_hot
     - 1
     - 1
     - 0
     - 88.7
     - 37.2
   * - ss_cold
     - 1
     - 2
     - 0 by the 0.5% rule; at the loop's code 1 the lower edge lies 5.88% from 1 MHz, over its limit of 5% (Tuning)
     - 85.3
     - 31.5
   * - ff_cold
     - 13
     - 13
     - 0
     - 71.1
     - 62.2
   * - ss_cold_nominal_rc
     - 6
     - 6
     - 0
     - 76.3
     - 36.1
   * - ss_cold_low_rc
     - 13
     - 12
     - 1
     - 72.2
     - 42.6
   * - ff_hot_low_vdd
     - 5
     - 5
     - 0
     - 77.1
     - 41.8
   * - ff_hot_high_rc
     - 1
     - 1
     - 0
     - 88.7
     - 56.6

At ss_cold_low_rc the replica runs 1.4% fast against the filter, most likely because the opamps' share of the filter's capacitance does not appear in the replica, and the loop takes one code above the closest centre (``signoff/pending``). The loop's search and background steps are checked in the controller's bench around a real-number model of the replica (Test controller). The whole macro with the loop at transistor level has not been simulated (``signoff/pending``).

Test mode
---------

With ``short`` set, a wide pfet in an n-well of its own closes across each differential input pair, and the filter's outputs and internal nodes settle to their offsets. ``sel`` connects one of fourteen taps to ``atest``. Each tap is a 20 kΩ isolation resistor followed by a tree of transmission gates, whose pfets sit in n-wells of their own. Both sides of every tapped pair are tapped, and ``vcm`` through an identical path, so every tap sees the same load. The pad's load divides every reading by the same factor, so the common error cancels when two readings are subtracted, and the ``vcm`` reading gives the factor.

.. list-table::
   :header-rows: 1

   * - ``sel``
     - Tap
   * - 0, 15
     - off
   * - 1, 2, 3, 4
     - stage 1 outputs I+, I-, Q+, Q-
   * - 5, 6, 7, 8
     - biquad first integrator outputs I+, I-, Q+, Q-
   * - 9, 10, 11, 12
     - filter outputs I+, I-, Q+, Q-
   * - 13
     - ``vcm``
   * - 14
     - a mirror leg of the bias reference

To read an offset, set ``short`` and read ``atest`` with the two taps of a pair in turn. Their difference is that node pair's differential DC level with the inputs shorted (stage 1 from taps 1 and 2 for I and 3 and 4 for Q, the first integrator from 5 to 8, the outputs from 9 to 12). The stage 1 taps show the offset of the first stage alone, and the later taps show the offset accumulated through the filter up to that node. A tap reading less the ``vcm`` reading gives the node's common-mode error. The tap path is 17.5 to 28 kΩ at the four corners, so with the 10 pF pad load of the testbenches a reading settles well within 10 µs. The bias tap reads a mirror leg of its own and never a node of the reference loop, so selecting it with the pad discharged cannot starve the reference.

A mismatch failure can therefore be told from a mistuned RC corner. A large offset or poor image rejection at a normal tuned code points to mismatch rather than to the passives.
