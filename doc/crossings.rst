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

Figures from ``signoff run signoff/ossiq_crossings.toml`` on commit 7cf17d7 (2026-12-23), with the opamps and the array drawn and extracted, no mismatch samples. ``.ci/run`` on a clean clone of 7cf17d7 gave the same figures to the digits given here. The response rows are taken at each crossing's own supply and temperature. The margin rows are the worst over 1.62, 1.8 and 1.98 V and -40 and 85 C with the crossing's transistors and passives, as the locked margin rows are at the four corners.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Tuned code
     - Gain (dB)
     - Lower, upper edge error (%)
     - Image rejection (dB)
     - Differential, common-mode margin
     - Bias reference margin
   * - ss_cold_nominal_rc
     - 6
     - 5.77
     - 2.30, 0.77
     - 30.17
     - 54.8°, 58.8°
     - 59.2°
   * - ss_cold_low_rc
     - 12
     - 5.48
     - 1.72, 2.07
     - 29.52
     - 50.0°, 54.5°
     - 60.1°
   * - ff_hot_low_vdd
     - 5
     - 6.02
     - 0.68, 1.63
     - 30.53
     - 52.8°, 55.8°
     - 53.2°
   * - ff_hot_high_rc
     - 1
     - 6.14
     - 1.00, 2.31
     - 30.78
     - 55.5°, 59.4°
     - 51.9°

Every crossing tunes at least one code inside both ends of the range, and every margin holds the stretch aim of 50° over the sweep. The worst differential margin lies at ss_cold_low_rc, 85 C, 1.98 V, where the low capacitors raise every amplifier's unity-gain frequency and the hot, slow triode zero resistors are at their largest, and the worst common-mode margin at the same crossing, -40 C, 1.8 V. With schematic opamps (commit 52db48e) they were 51.8° and 54.4°. The first compensation gave 45.7° there (Design failures, Phase margins over the range). At ff_hot_high_rc the high resistors and capacitors take the code down to 1. Before commit c1709dd this crossing gave 26.8° on the stage 1 amplifiers' differential loop at code 0, crossing at 280 MHz, and 24.3° on xa4's common-mode loop at code 0, crossing at 140 MHz. The Miller zero resistors had lost their gate drive there, because their gates could not rise close enough to the 1.98 V supply. Each opamp now has a pfet beside every zero resistor unit for that case (Design failures, Zero resistors starved at ff, 85 C, 1.98 V). At ss_cold_low_rc the gain is the lowest of all cases, 5.48 dB (5.41 dB with schematic opamps), because the bank switches conduct poorly there (Design failures, Switches near threshold at ss, -40 C, 1.62 V). The stage 1 input units, 3% shorter than its feedback units, hold it inside its range (Design failures, Gain margin at the cold crossing with low passives).

Blocks
------

Figures from the block decks of ``make crossings`` (``signoff sim benches/blocks.toml DECK --corner C --samples 0``), blocks alone with ideal bias where the deck has it. The amp_open and amp_start rows are from commit c1709dd and the others from commit 528375e.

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
     - 44.7, 156, 2.3
     - 44.6, 168, 2.3
     - 45.7, 217, 3.2
     - 47.6, 176, 3.2
   * - amp_start: start-up time (ns)
     - 5.6
     - 5.3
     - 3.2
     - 1.1

The atest_select figures are from the commit that ties the off leaves of the test mux tied to vss. Before that, atest_select had four wrong codes at both ff, 85 C crossings: codes 0 and 15 (mux off) in both orders read 10.1 mV on the 1 MΩ pad against the deck's 1 mV, about 10 nA of leakage from the neighbouring off switch through the conducting levels of the tree. Each missing leaf's node is now pulled to vss while its code is selected, and the off pad reads 0 wrong codes at all four crossings and at tt, ss_cold and ff_cold.
