Power-down
==========

The receiver turns the filter off between packets with the pin ``pd`` of ``ossiq_top``. ``pd`` is a full-swing logic level from the radio's sequencer, active high, on the macro's own 1.8 V supply, so no level shifter is needed. ``ossiq_core`` makes its complement ``pdb`` with one inverter beside the bias (nfet 0.42/0.15 um, pfet 0.84/0.25 um). The controller and its latch stay powered, so the bank code, the short and the test select are kept through standby, and the filter needs no new load after ``pd`` falls.

With ``pd`` low every added switch is off and the filter is the one of the other chapters.

What is switched
----------------

Every bias branch is turned off at its source, and the receivers follow because their mirror inputs carry no current.

.. list-table::
   :header-rows: 1

   * - Block
     - With ``pd`` high
     - Devices
   * - ``ossiq_bias``
     - pfet mirror gates ``pgate`` and the V_GS/R loop's ``cgate`` pulled to vdd, the constant gm diode ``gate`` and the start-up node ``start`` pulled to vss, the start-up pull-up ``mstload`` off (its gate moved from vss to ``pd``)
     - 0.42/0.15 um nfets, 0.42/0.25 um pfets
   * - every tail, sink and CMFB and zero-resistor bias receiver
     - off, because every mirror output is off
     - none added
   * - ``ossiq_cmfb`` (six)
     - both diodes of the error amplifier opened in their drains, then ``cmfb`` pulled to vss, which turns the first-stage loads fully on
     - transmission gates of 1/0.15 um nfet and 1/0.25 um pfet, 0.42/0.15 um nfet hold
   * - ``ossiq_opamp``, ``ossiq_opamp_bq`` (six)
     - the detector load ``mdetload`` off (its gate moved from vss to ``pd``), the detector node held at vss
     - one 0.42/0.15 um nfet
   * - filter outputs
     - held at ``vcm``
     - a transmission gate on each output, 0.42/0.15 um nfet and 0.42/0.25 um pfet

In the opamp the first-stage nodes then rise to vdd through the loads, with the tail off and the clamps off, so the output drivers are off as well. An opamp output has its driver and its sink off, and the resistor network connects it to the held outputs and to the inputs. The detector must be held low, or its node floats up and the clamps pull the first stage down, which turns the drivers on.

Every pfet added for the power-down is 0.25 um long. At ff, 85 C and 1.98 V a 0.15 um pfet with its gate on its source leaks about 57 nA a micron, against 2 pA at 0.25 um. The driver pfet of the input short (16 um) was lengthened from 0.15 to 0.25 um for the same reason, because with the short off it leaked 0.69 µA in standby (Design failures, Short pfets leaked 1.5 µA at ff, 85 C).

Hold levels
-----------

.. list-table::
   :header-rows: 1

   * - Node
     - Level with ``pd`` high
   * - ``outip``, ``outin``, ``outqp``, ``outqn``
     - ``vcm``, through a transmission gate
   * - opamp outputs of stage 1 and the first integrator, every virtual ground
     - the input common mode, through the resistor network
   * - ``cmfb``, detector, bias ``gate`` and ``start``, test leg ``vtap``
     - vss
   * - bias ``pgate`` and ``cgate``, first-stage nodes
     - vdd

The outputs are held at ``vcm`` because it is the level that the next stage expects at its input, and because with the inputs resting at the common mode the network carries no current. A hold at vss drew 226 µA from the inputs through the network at tt (Design failures, Outputs held at vss drew current from the inputs). The holds have no DC path from vdd, and ``vcm`` takes only the leakage of the drivers. The latch keeps its word whatever the analog nodes do, since the controller runs from the same vdd.

Wake
----

When ``pd`` falls, ``mstload`` turns on, ``start`` rises and ``mstart`` pulls ``pgate`` down, as at power-up. The bias then starts its own tails and sinks, the CMFB diodes close, and the common modes settle from ``vcm`` at the outputs and from the input common mode inside.

The standby bench (``benches/standby.sp``) simulates ``ossiq_top`` with the controller. ``rst_n`` is low through the operating point, so the latch holds the reset word (code 6), and rises at 50 ns. The standby current is the supply current of the operating point with ``pd`` high. A +2.5 MHz quadrature tone of 25 mV a pin runs throughout, and ``pd`` falls at 0.2 µs. A signal has settled after the last 20 ns step outside its band around its mean over the last 1.6 µs of the 5 µs run.

.. list-table::
   :header-rows: 1

   * - Signal
     - Band
   * - bias tap ``vtap``
     - 1% of its final value
   * - common mode of each of the six opamp outputs and the six virtual-ground pairs
     - 5 mV
   * - level of the tone at the output, mean of ``|I + jQ|`` over each cycle
     - 0.2 dB

The wake time is the latest of these. The tone's level is counted in whole 0.4 µs cycles from the fall of ``pd``, so the wake time is resolved to one cycle, and a swing inside a cycle is averaged out. A signal not settled 1.6 µs before the end, or a tap under 0.3 V, reports 1000 µs, which fails the row. The bench also checks that the code lines still carry the reset word at the end. ``tests/test_standby.py`` checks the measurement on a stand-in with known time constants.

Figures
-------

Runs of ``signoff sim signoff/ossiq.toml standby --corner C -j 1`` on commit 33b40f0, before the controller grew the tuning loop and the replica joined ``ossiq_top``, with the six opamps and the capacitor array extracted (capacitance only) and every other block from its schematic, no mismatch. The row at ff, 85 C, 1.98 V is the corner ff_cold with ``--at vdd=1.98 --at temp=85``.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - ff, 85 C, 1.98 V
   * - standby current (µA)
     - at most 1
     - 0.012
     - 0.028
     - 0.009
     - 0.014
     - 0.165
   * - wake time (µs)
     - at most 20
     - 0.40
     - 1.20
     - 1.20
     - 0.40
     - 0.80

The clean-clone run of commit a4c9b74, with the tuning loop's controller and the replica in ``ossiq_top``, read 0.012 to 0.031 µA at the four corners and 0.200 µA at ff, 85 C, 1.98 V, and the same wake-up times (Ossiq datasheet, Power-down).

The tone's level settles last at every corner, the common modes within 0.1 to 0.5 µs and the bias tap within 0.1 µs. The input pins carry under 0.1 µA in standby. The operating point with ``pd`` high needs dynamic gmin stepping at tt, ss_hot and ff_cold and converges directly at ss_cold; it ends on a true DC solution, and the latch is defined by the reset. One standby deck took 19 to 44 s of CPU, from ``/usr/bin/time`` of ``signoff sim`` less the 26 s of extraction that it makes first, with two to four other runs on the machine. The five runs of a sign-off (four corners and ff, 85 C, 1.98 V) come to about 2 to 3 CPU minutes.

Normal operation
----------------

The rows below were run on this change and on its parent with ``signoff sim signoff/ossiq.toml BENCH --corner C --samples 0 -j 1`` (extracted opamps and array, no mismatch).

.. list-table::
   :header-rows: 1

   * - Figure
     - Before
     - After
   * - response at tt: code, gain, image rejection, lower and upper edge error
     - 5, 5.9538 dB, 29.969 dB, 1.8235%, 1.9162%
     - 5, 5.9539 dB, 29.969 dB, 1.8231%, 1.9159%
   * - worst output common-mode error at tt
     - 2.43 mV
     - 1.93 mV
   * - power at tt
     - 9.3600 mW
     - 9.3588 mW
   * - output offset at tt, no mismatch
     - 0.0000 mV
     - 0.0000 mV
   * - start-up settling, tt, ss_hot, ss_cold, ff_cold
     - 0.0713, 0.0716, 0.1030, 0.0761 µs
     - 0.0706, 0.0721, 0.0964, 0.0774 µs
   * - differential margin at tt, worst over supply and temperature
     - 54.76°
     - 54.76°
   * - common-mode margin at tt, worst over supply and temperature
     - 57.23°
     - 56.83°
   * - differential margin at ss_cold_low_rc, 85 C, 1.98 V (worst crossing)
     - 49.997°
     - 49.961°
   * - common-mode margin at ss_cold_low_rc, -40 C, 1.8 V (worst crossing)
     - 54.498°
     - 53.951°
   * - common-mode margin at ff_cold, -40 C, 1.62 V (worst stretch corner)
     - 51.643° (differential 50.212°)
     - 51.241° (differential 50.214°)

The crossing was run with ``signoff sim signoff/ossiq_crossings.toml loops --corner ss_cold_low_rc --at vdd=1.98,1.8 --at temp=85,-40``, and ff_cold with ``--at vdd=1.62 --at temp=-40``, the sweep points where the last sign-off found the worst margins. The common-mode margins lose 0.4 to 1.1°, from the switches and the hold on ``cmfb`` and the new ``pd`` wiring in the opamp cells, and keep 51.2° or more. The differential margins move by under 0.04°. At the worst crossing the differential margin was already 0.003° under the stretch aim of 50° and is now 0.039° under it (signoff/pending, pm_stretch_crossing). The whole sweep of the locked stretch rows (1.62, 1.8 and 1.98 V, -40 and 85 C at tt, ss_hot and ff_cold) was run again after the change, with ``signoff sim signoff/ossiq.toml loops --corner C --at vdd=1.62,1.8,1.98 --at temp=-40,85 --samples 0``. Its worst points are 50.21° differential and 51.24° common mode, both at ff_cold, -40 C, 1.62 V, so both stretch rows are still met. At ss_hot the worst differential margin is 57.59° (57.7° in the last sign-off).

The opamp cells carry one more nfet and the ``pd`` pin, trunk and two gate tracks. The stage 1 cell grew from 22,429 to 22,507 um² and the biquad cell from 24,028 to 24,113 um², 0.35% each, and ``signoff run signoff/ossiq_opamp.toml`` ends in ``SIGNOFF PASS`` (DRC, LVS, extraction, the amplifier bench and its planted fault). Its amplifier margin amp_pm is 46.59°, 46.6° in the last sign-off.
