Design failures
===============

Each entry gives what failed, its cause and the fix.

Operating point fell back to a transient solution
-------------------------------------------------

Every .op of the first-cut core, and so every .ac and .noise, failed gmin and source stepping and ended in ngspice's transient operating point, about 8 s each. It still failed with every bank group switched on, so floating groups were not the only cause. Newton started from 0 V on every node, next to the second DC state in which every amplifier has its outputs near 0 V. The benches now seed the 24 signal nodes (outputs and virtual grounds) at 1.0 V with a .nodeset, and each off capacitor group and off Miller group is held low by a weak pull-down instead of leakage. The operating point then converges directly in about 0.25 s at tt. The real start-up from the supply is shown by the startup bench, and every bench prints the worst amplifier common-mode error, so a run that lands on the dead state shows at once.

Core took 15 s to load
----------------------

ngspice spent about 15 s expanding the kit's MOS subcircuits of the first-cut core (about 780 instances, 360 of them unit switches of the banks), and the time grows faster than the count. Each bank group now has one switch written m=N mult=N, so r_on·C stays equal per group, and the code complements no longer come from inverters in every bank and amplifier. A response run at tt dropped from about 270 s to about 10 s of CPU, most of the gain coming from the operating point above.

Operating point still fell back away from tt
--------------------------------------------

With the real bias, short and mux in place, the operating point converged directly at tt only. At ss_hot, ss_cold and ff_cold each .op of the tuning search needed gmin or source stepping, 2.5 to 8 s each, and a response run took 80 to 160 s. Seeding every node of a converged solution made it converge directly, and splitting the seed showed two causes. The bias nodes were seeded at levels for 1.8 V only, so the pfet gates are now seeded a fixed drop below vdd. The code complements were made by an inverter inside the core, and their seed could only match one code of the sixteen that the search visits. The controller now drives code_n[3:0] beside code[3:0], the inverter is gone, and the benches drive both. A response run then takes 10 to 15 s at every corner.

Input short too slow for the serial load
----------------------------------------

The first run of the system bench read the short bit wrong after loading the complement word. The short line drove the gates of the pair switches directly, about 4 pF, from the controller's latch, which had not reached 80% of vdd two clock periods after sload. The short now has its own gate drivers, and the controller output sees a minimum inverter.

Tap check assumed ideal switches
--------------------------------

The system bench first compared atest with the tapped node through 20 kΩ alone. A real path has the switch tree in series (27.5 kΩ in all at tt, 36 kΩ at ss_hot), so the check would have failed working taps. The path resistance is now taken from the median DC divider over all taps, where one miswired tap cannot move it, and must stay under 100 kΩ so that the pad settles within about 10 µs.

V_GS/R loop of the bias oscillated
----------------------------------

The first version of the reference that holds the second-stage current in the cold oscillated after a supply ramp, because its loop had two high-impedance nodes of similar time constant. It was rebuilt with a single high-impedance node and a 1 pF MIM capacitor across the feeding pfet, and it settles within 1 µs of the end of a 1 µs ramp at every locked corner (benches/bias_ref.sp, run by hand through benches/blocks.toml).

Noise over the limit at ss_hot
------------------------------

The first-cut amplifiers gave 126.5 µV at ss_hot against 120 µV. A per-device breakdown (benches/amp_noise.sp) put 85% of the opamp noise in the input pair, mostly thermal. The tail went from 48 to 64 units, the pair from 24 to 48 fingers of 8/1 µm, the loads from 12 to 16 units, and the Miller unit from 6.45 to 7.7 µm so that gm/C_c and the unity-gain frequency stay where they were. The noise was then 116.7 µV at ss_hot, and 117.1 µV after the shorter loads of the common-mode fix below.

The .noise analysis of the core at ss_hot, tuned code 1, with the real bias, splits the 117.1 µV as follows (powers add).

.. list-table::
   :header-rows: 1

   * - Source
     - Noise (µV)
     - Share of the power
   * - poly resistors of the networks
     - 91.2
     - 61%
   * - input pairs of the six opamps
     - 66.8
     - 32%
   * - first-stage loads
     - 30.0
     - 7%
   * - everything else, bias included
     - under 5
     - under 0.5%

To reach 105 µV the transistors must stay under 52 µV, about half their present noise power. The kit's thermal noise model gives the pair a noise per gm that falls as the pair goes deeper into weak inversion (about 4.1, 3.6 and 3.3 nV/√Hz at 2 MHz for one side at 152 µA and 85 C with 384, 768 and 1536 µm of width at 1 µm), so width is the lever that costs no power. A wider pair loads the virtual grounds and the first-stage node, and the differential margin at ff_cold fell from 48.4° to 38.2° at code 15 with a 768 µm pair. Narrowing the zero resistor units from 1.1 to 0.6 µm restored it at ff_cold (48.5°) and gave 113.6 µV, but the differential margin at tt fell to 33.0° on the first four amplifiers at code 0 (37.9° on the last two), because the crossing moved up to 204 MHz, so both changes were reverted. A 12% larger tail (72 units) gave 115.2 µV for 0.4 mW, and longer loads gave 115.3 µV but cost the common-mode margin, so neither was taken. The noise stays at 117.1 µV, under the 120 µV limit.

Common-mode margin at ff_cold
-----------------------------

With ideal bias sources the common-mode margin at ff_cold, code 0, was 42°. Degenerating the CMFB pair with 1 kΩ of poly, or narrowing it, raised the margin to 49 to 51° but broke direct convergence of the operating point, so both were reverted. With the real bias it was 41.1° on the last two amplifiers at code 0 (48.1° at code 15), against 45°.

The common-mode loop crosses near 70 MHz at code 0, and its extra pole sits at the cmfb node, where the diode's gm meets the gates of 34 load units of 2/0.5 µm. The last two amplifiers also drive the 2 pF output loads, which lowers their output pole, so they lose most. The attempts below were judged first on a core deck with the loops probes at ff_cold (xa5, codes 0 and 15), and the kept one with the loops bench at every corner.

.. list-table::
   :header-rows: 1

   * - Change
     - Common-mode margin at ff_cold, code 0 and 15
     - Outcome
   * - CMFB pair narrowed from 16 to 4 µm
     - 51.6° and 58.0° (core deck)
     - Reverted. The lower loop gain let the output common mode drift up to 10 mV from vcm at ss_hot, the limit of the CMFB.
   * - CMFB tail from 8 to 12 units, diode from 2 to 3 units (1:5.3 into the loads)
     - 50.9° and 55.7° (core deck)
     - Not taken. It costs 20 µA an amplifier, about 0.2 mW at tt.
   * - CMFB tail from 8 to 16 units, diode from 2 to 4 units (1:4)
     - 57.0° and 60.0° (core deck)
     - Not taken. It costs 40 µA an amplifier, about 0.4 mW at tt.
   * - Loads and CMFB diodes from 2/0.5 to 1.4/0.35 µm, same W/L
     - 53.6° and 57.0° (loops bench)
     - Kept. The gate area on the cmfb node halves at the same gm and current, at no power.

The kept change lowers the opamp's DC gain (benches/amp_open.sp) by 0.6 to 1.4 dB and adds 0.4 µV of noise at ss_hot from the loads' flicker noise. Without a seed on the CMFB tail every .op at tt fell back to gmin stepping, because the CMFB pair started off. The benches now seed that node at 0.27 V and the cmfb node a fixed 1.2 V below vdd, and the operating point converges directly at every corner and every code of the tuning search. The loops bench then gives the following (no mismatch samples), with no gmin or source stepping in any log.

.. list-table::
   :header-rows: 1

   * - Corner
     - Tuned code
     - Differential margin
     - Common-mode margin
   * - tt
     - 6
     - 61.2°
     - 66.1°
   * - ss_hot
     - 1
     - 52.6°
     - 75.1°
   * - ss_cold
     - 2
     - 57.1°
     - 64.2°
   * - ff_cold
     - 14
     - 48.7°
     - 53.6°

The worst common-mode margin is still on xa5 at code 0. Response, power and startup stay within their rows (edges within 3.8%, 8.95 mW at tt, settling under 0.08 µs at every corner), and the worst output offset of ten mismatch samples at ff_cold is 4.9 mV. With mismatch the output common mode of those samples lies 9 to 20 mV from vcm, about as far as with the former loads (11 to 22 mV over ten seeds of a core deck at ff_cold).

Loops bench over a minute of CPU
--------------------------------

The loops bench took 240 s of CPU at tt. It runs 72 ac sweeps after the 16 of the tuning search, and each repeats the .op. ngspice holds every .nodeset with a pass over all of the circuit's 3928 equations on every Newton iteration until the device limiting stops, so each .op cost about 2 s in 79 iterations while the devices themselves took about 0.1 s. The seed on the CMFB tails cut the iterations to 13 to 30, and the bench now solves under KLU, which does the same work in about half the time (the noise bench must keep Sparse). A sweep then costs about 0.35 s at tt, and the bench keeps codes 0, 15 and the tuned code, all six amplifiers and both loops.

.. list-table::
   :header-rows: 1

   * - Corner
     - CPU time of ``signoff sim ... loops --samples 0`` (s)
   * - tt
     - 28
   * - ss_hot
     - 42
   * - ss_cold
     - 49
   * - ff_cold
     - 41

Loops bench held the Miller banks at the tuned code
---------------------------------------------------

After the code complements became inputs of the core, the loops bench still stepped only code[3:0] to codes 0 and 15. The Miller banks switch on the complements alone, so they stayed at the tuned code, and the bench reported 47.3° at ff_cold where the real margin at code 0 is 41.1°. The bench now sets the complements with the code, as the tuning search does.

Margins and noise lost on the extracted array
---------------------------------------------

With the drawn array in place of the schematic one, the sign-off run of the merged design (``signoff run signoff/ossiq.toml``, 2026-12-22) gave 40.9° differential and 44.3° common-mode margin at ff_cold, on xa5 and xa6 at codes 15 and 0, where the schematic array gives 48.8° and 53.9° (the same design, ``signoff sim ... loops --corner ff_cold --schematic``). Noise at ss_hot rose from 117.1 µV to 122.0 µV, and the lower edge error at ss_hot from 3.6% to 4.9%. Extraction gives each bank three kinds of parasitics that the schematic lacks:

- about 30 fF a unit between the plates, because Magic's sky130A rules count the metal 4 over metal 3 overlap inside the MIM (4.5% more integrating capacitance in the biquad than in stage 1),
- 0.4 to 0.7 pF from each bank's bottom plate and tracks to the substrate and vss,
- 440 to 670 fF between the tracks of neighbouring banks, which run side by side at a 1 µm pitch through all 17 channels (for example ``a_i1n`` to ``a_i1p`` and ``f_i1n`` to ``f_i1p``).

Each was tried alone on ``loops`` at ff_cold and ``noise`` at ss_hot (no mismatch samples):

.. list-table::
   :header-rows: 1

   * - Change
     - Differential, common-mode margin at ff_cold
     - Noise at ss_hot
     - Result
   * - schematic array with every unit 4.5% larger
     - 48.5°, 53.9°
     - 119.1 µV
     - the plate overlap explains about 2 µV of noise and 0.7% of lower edge error at ss_hot, and none of the margin
   * - schematic array, 450 fF on every output node, or on every f node
     - 47.2°, 51.5°, or 47.9°, 51.8°
     -
     - ground capacitance explains about 1.5° of it
   * - drawn array with a 2 µm track pitch (coupling 386 fF and 277 fF)
     - 41.5°, 44.3°
     - 120.6 µV
     - not taken, 47% taller for 0.6°
   * - drawn array with a vss shield between every two tracks (coupling 124 fF and 215 fF, 1.3 pF to vss on each output)
     - 40.9°, 39.0°
     - 121.0 µV
     - not taken
   * - zero resistor units 1.1 to 0.9 µm
     - 45.8°, 48.5°
     -
     - 38.7° at ss_hot, code 0, on stage 1 (52.7° before), so reverted
   * - zero resistor units 1.1 to 0.8 µm
     - 48.3°, 50.4°
     -
     - 32.3° at ss_hot, reverted
   * - zero resistor units 0.9 µm and Miller unit 8.0 µm
     - 47.9°, 51.2°
     -
     - 39.0° at ss_hot, reverted
   * - Miller unit 7.7 to 8.2 µm
     - 44.0°, 48.5°
     -
     - short of 45°, and the unity-gain frequency moves off the lead resistors' value

A larger zero resistor recovers the biquad amplifiers at ff_cold but moves the crossing of the stage-1 amplifiers at ss_hot, code 0, up to about 236 MHz, where their phase is gone. The two stages need their own compensation, which the shared amplifier cell does not allow yet. The rows pm_diff and pm_cm at ff_cold and noise at ss_hot stay open with their figures on the extracted array.
