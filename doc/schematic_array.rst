Schematic array
===============

The sign-off simulates the biquad's capacitor array from its drawn and extracted layout. Magic's sky130A rules count the metal 4 over metal 3 overlap inside every MIM unit (about 30 fF a unit), which the top plate shields on silicon, so the schematic array is the closer proxy for silicon and every locked row is also recorded on it (Capacitor array layout, Extraction). The code range must keep at least one code at both ends on both arrays, and a corner that tunes to code 0 or 15 on either array fails that aim.

The record below was made with the opamps still simulated from their schematics, before they were drawn (Opamp layout), and has not been repeated since.

Runs
----

Every figure below comes from the schematic array, with every other block from its schematic as well. The runs were made on commit dae41c9 on 2026-12-23, with three ngspice runs at a time on one thread each and the fixed seeds of the mismatch samples::

   signoff sim signoff/ossiq.toml response offset noise im3 power loops startup system model bias_loop --schematic -j 3 --out /tmp/h_sch/run
   signoff sim signoff/ossiq_crossings.toml response --schematic --samples 0 -j 3 --out /tmp/h_sch/cross

The figures are read from ``spec/table.md`` and ``spec/values.csv`` of each run, and the tuned codes and centres from the response logs. The drawn array was not run on this commit.

Locked corners
--------------

Each row keeps its own corners, samples and sweep. Rows with mismatch samples give the worst sample (ten for irr, offset and the operating-point rows, four for the model rows), and pm_diff, pm_cm and bias_pm give the worst point of 1.62, 1.8 and 1.98 V at -40 and 85 C. An empty cell is a corner that the row does not take. The stretch rows gate nothing.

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
     - 6
     - 1
     - 2
     - 14
   * - centre at the tuned code (MHz)
     -
     - 2.519
     - 2.512
     - 2.494
     - 2.483
   * - irr, worst sample (dB)
     - at least 28
     - 29.23
     - 29.40
     - 29.38
     - 29.32
   * - irr_stretch, worst sample (dB)
     - at least 30
     - 29.23
     - 29.40
     - 29.38
     - 29.32
   * - gain (dB)
     - 5 to 7
     - 5.85
     - 5.94
     - 5.89
     - 5.79
   * - edge_low (%)
     - at most 5
     - 5.19
     - 3.47
     - 4.33
     - 7.43
   * - edge_high (%)
     - at most 5
     - 2.27
     - 1.46
     - 0.75
     - 0.97
   * - offset, worst sample (mV)
     - at most 20
     - 7.74
     - 8.11
     - 8.32
     - 7.54
   * - noise (µV)
     - at most 120
     -
     - 108.0
     -
     -
   * - im3 (dBc)
     - at most -35
     -
     - -58.2
     - -55.1
     -
   * - power (mW)
     - at most 10
     - 9.36
     -
     -
     -
   * - pm_diff, worst of the sweep
     - at least 45°
     - 51.3°
     - 46.0°
     -
     - 50.8°
   * - pm_cm, worst of the sweep
     - at least 45°
     - 60.8°
     - 64.9°
     -
     - 56.1°
   * - pm_diff_stretch, worst of the sweep
     - at least 50°
     - 51.3°
     - 46.0°
     -
     - 50.8°
   * - pm_cm_stretch, worst of the sweep
     - at least 50°
     - 60.8°
     - 64.9°
     -
     - 56.1°
   * - startup (µs)
     - at most 20
     - 0.048
     - 0.057
     - 0.111
     - 0.048
   * - function_tt (dB)
     - at least 28
     - 29.93
     -
     -
     -
   * - function (dB)
     - at least 28
     - 29.93
     - 30.13
     - 30.23
     - 30.06
   * - model, worst sample (dB)
     - at most 2
     - 0.13
     - 0.09
     - 0.14
     - 0.15
   * - model_irr, worst sample (dB)
     - at least 28
     - 29.42
     - 29.66
     - 29.71
     - 29.52
   * - bias_pm, worst of the sweep
     - at least 45°
     - 56.0°
     - 58.2°
     -
     - 54.7°
   * - op_direct, worst sample
     - 0
     - 0
     - 0
     - 0
     - 0
   * - op_direct_taps, worst sample
     - 0
     - 0
     - 0
     - 0
     - 0

The worst image rejection is sample 9 at every corner, and 37 of the 40 samples lie under the stretch aim of 30 dB. The worst differential margin is on xa5 at code 0 (ss_hot, 85 C, 1.8 V), and the worst common-mode margin on xa1 at code 0 (ff_cold, -40 C, 1.8 V). The controller's rows (logic_bench to logic_hold_fast) have no SPICE corner and were not run here.

Rows that miss
--------------

On the schematic array edge_low misses its limit at two locked corners, with 5.19% at tt and 7.43% at ff_cold. The upper edge stays within 2.3% at both. The stretch rows irr_stretch (29.23 dB at tt, sample 9) and pm_diff_stretch (46.0° at ss_hot) miss their aims of 30 dB and 50°.

function_tt and function had no figure in that run. The system bench lists ossiq_ctrl among its blocks, and ``--schematic`` looks for every block's schematic, which the configuration did not give for the controller, so each of the four runs stopped before it wrote a deck. The controller's entry in ``signoff/ossiq.toml`` now names its synthesised netlist as its schematic too, and the system bench was run again on the schematic array (``signoff sim signoff/ossiq.toml system --schematic --samples 0``, commit 6c802bc with that entry added). It gives 29.93, 30.13, 30.23 and 30.06 dB at tt, ss_hot, ss_cold and ff_cold, with every tap, the input short and every bit of both serial words correct, so both rows are met on the schematic array.

The lower edge misses because the band is wider on the schematic array than on the drawn one. At ff_cold the centre at code 14 lies 0.7% under 2.5 MHz, but the edges at 0.926 and 4.039 MHz give a ratio of bandwidth to centre of 1.25, against 1.23 on the drawn array and 1.20 for the prototype. The extraction's metal 4 overlap adds about 4.5% to every unit of the biquad's array and to none of the stage 1 banks, so the two sections' poles no longer line up in the same way. A schematic array with units 4.5% larger (18.72 µm in place of 18.315 µm, ``signoff sim signoff/ossiq.toml response --schematic --samples 0`` on a scratch copy) tuned ss_cold and ff_cold to the drawn array's codes 1 and 13, with lower edge errors of 3.30% and 4.23% against 3.56% and 3.72% on the drawn array, and tt to code 6 with 5.35%. The resistor strings were set on the drawn array, which the locked rows judge, so they widen the band for an overlap that silicon does not have. No one choice of the strings meets the lower edge on both arrays: the drawn array's ss_cold tunes 3.2% above 2.5 MHz and needs a ratio of at least 1.19, while the schematic array's ff_cold needs at most 1.235 and sits at 1.25 with the same strings that give 1.23 on the drawn array. The miss is listed in ``signoff/pending``.

Crossings
---------

Response of the whole filter at the crossings of the specification's ranges (Crossings), no mismatch samples.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Tuned code
     - Centre (MHz)
     - Gain (dB)
     - Lower, upper edge error (%)
     - Image rejection (dB)
   * - ss_cold_nominal_rc
     - 7
     - 2.440
     - 5.61
     - 8.81, 0.75
     - 30.09
   * - ss_cold_low_rc
     - 13
     - 2.532
     - 5.41
     - 5.63, 3.05
     - 29.38
   * - ff_hot_low_vdd
     - 6
     - 2.442
     - 5.87
     - 6.74, 1.15
     - 30.42
   * - ff_hot_high_rc
     - 1
     - 2.510
     - 5.98
     - 3.72, 1.41
     - 30.20

edge_low misses its 5% at three of the four crossings. Gain, edge_high and irr are met at all four. At ss_cold_nominal_rc codes 7 and 6 lie almost equally far from 2.5 MHz (2.440 and 2.560 MHz).

Code range
----------

On the schematic array every locked corner and every crossing keeps a code at both ends. The lowest tuned code is 1 (ss_hot and ff_hot_high_rc) and the highest 14 (ff_cold). Every mismatch sample tuned to its corner's code, and the points of the supply and temperature sweep tuned to codes 1 to 14.
