Crossings
=========

The locked corners pair slow transistors with high passives and fast transistors with low passives. The crossings below take the other pairings and the supply ends that the specification's ranges allow (1.62 to 1.98 V, -40 to 85 C). They are run outside CI by ``make crossings``, which runs each block's shortest deck through ``benches/blocks.toml`` and then ``signoff run signoff/ossiq_crossings.toml``, the whole filter on the drawn array. CI runs the latter too.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Transistors
     - Resistors and capacitors
     - Supply
     - Temperature
   * - ss_cold_nominal_rc
     - ss
     - nominal
     - 1.62 V
     - -40 C
   * - ss_cold_low_rc
     - ss
     - low
     - 1.62 V
     - -40 C
   * - ff_hot_low_vdd
     - ff
     - nominal
     - 1.62 V
     - 85 C
   * - ff_hot_high_rc
     - ff
     - high
     - 1.98 V
     - 85 C

Whole filter
------------

Figures from ``signoff run signoff/ossiq_crossings.toml`` in the run of ``.ci/run`` on a clean clone of commit 5663b10 (2026-12-22), on the drawn array, no mismatch samples.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Tuned code
     - Gain (dB)
     - Lower, upper edge error (%)
     - Image rejection (dB)
     - Differential, common-mode margin
   * - ss_cold_nominal_rc
     - 6
     - 5.46
     - 1.03, 1.51
     - 31.21
     - 53.7°, 53.2°
   * - ss_cold_low_rc
     - 12
     - 5.23
     - 2.73, 0.69
     - 30.63
     - 51.0°, 48.0°
   * - ff_hot_low_vdd
     - 5
     - 5.73
     - 4.10, 1.52
     - 31.55
     - 54.2°, 57.1°
   * - ff_hot_high_rc
     - 1
     - 5.82
     - 1.21, 4.07
     - 31.88
     - 26.8° (missed), 24.3° (missed)

Every crossing tunes at least one code inside both ends of the range. At ff_hot_high_rc the high resistors and capacitors take the code down to 1, so the Miller banks, which follow the code, are near their smallest, while fast transistors at 1.98 V give the amplifiers their highest gm. The loops then cross where the output pole has taken the phase: the stage 1 amplifiers' differential loop at code 0 crosses at 280 MHz with 26.8°, and xa4's common-mode loop at 140 MHz with 24.3°. The Miller banks follow the RC code so that the unity-gain frequency follows the tuned RC and the phase-lead resistors cancel the amplifiers' excess phase at every locked corner, and that choice fails when the RC and the transistors move the opposite way. This case is kept as rows pm_diff and pm_cm of ``signoff/ossiq_crossings.toml`` and stands in ``signoff/pending``. At ss_cold_low_rc the gain is 0.23 dB inside its range, because the bank switches conduct poorly there (``doc/failures.rst``, switches near threshold).

Blocks
------

Figures from the block decks of ``make crossings`` (``signoff sim benches/blocks.toml DECK --corner C --samples 0``) on commit 528375e, blocks alone with ideal bias where the deck has it.

.. list-table::
   :header-rows: 1

   * - Deck
     - ss_cold_nominal_rc
     - ss_cold_low_rc
     - ff_hot_low_vdd
     - ff_hot_high_rc
   * - bias_ref: ig, ic (µA), settling after a 1 µs ramp (µs)
     - 4.08, 5.34, 0.15
     - 5.03, 6.51, 0.10
     - 5.36, 4.81, 0.13
     - 4.77, 4.10, 1.01
   * - atest_inshort: short resistance (Ω), attenuation (dB)
     - 5.35, 25.7
     - 5.35, 25.7
     - 0.84, 41.5
     - 0.84, 41.5
   * - atest_select: wrong codes, longest path (kΩ)
     - 0, 25.1
     - 0, 21.9
     - 0, 22.1
     - 0, 24.6
   * - amp_open: DC gain (dB), unity-gain frequency (MHz), common-mode error (mV)
     - 44.7, 154, 2.3
     - 44.6, 166, 2.3
     - 45.7, 224, 3.2
     - 47.6, 346, 3.2
   * - amp_start: start-up time (ns)
     - 5.6
     - 5.3
     - 3.2
     - 1.1

The atest_select figures are from the commit that ties the off leaves of the test mux tied to vss. Before that, atest_select had four wrong codes at both ff, 85 C crossings: codes 0 and 15 (mux off) in both orders read 10.1 mV on the 1 MΩ pad against the deck's 1 mV, about 10 nA of leakage from the neighbouring off switch through the conducting levels of the tree. Each missing leaf's node is now pulled to vss while its code is selected, and the off pad reads 0 wrong codes at all four crossings and at tt, ss_cold and ff_cold.
