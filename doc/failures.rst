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

Switches near threshold at ss, -40 C, 1.62 V
--------------------------------------------

Every switch in the signal path sits at the 1.0 V common mode. At ss, -40 C and 1.62 V an nfet there has 0.62 V of gate drive and 1.0 V of body bias and is off, and a pfet with its well on vdd has 0.62 V of body bias and is near threshold. The system bench was void at ss_cold because the input short gave 5.0 dB against its 20 dB and the test mux path was 238 kΩ against 100 kΩ. The kit's pfet, measured alone at 1.0 V with its gate at 0 V, gives the scale.

.. list-table:: One 10/0.15 µm pfet at 1.0 V, gate at 0 V
   :header-rows: 1

   * - Corner
     - Well on vdd (Ω)
     - Well on the signal (Ω)
   * - tt
     - 3020
     - 1410
   * - ss_hot
     - 2070
     - 1240
   * - ss_cold
     - 30800
     - 5830
   * - ff_cold
     - 8520
     - 2350

Moving the well onto the signal gains a factor of 5 at ss_cold but still leaves it four times worse than tt. A longer channel is worse (9.7 kΩ at 0.18 µm, 29 kΩ at 0.25 µm), and 5 µm fingers are slightly better per width than 10 µm ones.

Input short
~~~~~~~~~~~

The nfets were removed and each pair became one pfet in its own n-well. While the short is asserted the well is tied to both inputs, so the pfet has no body bias. While it is released the well is pulled to vdd, so no junction on an input is forward-biased over the swing. The ties were first 0.42/1 µm, which left the well at 1.12 V a microsecond after the gate edge at ss_cold because the well carries the junctions of the whole pair. 4/0.15 µm ties bring it within 12 mV in 200 ns and were kept.

.. list-table:: Input short, benches/atest_inshort.sp
   :header-rows: 1

   * - Pair width
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - Result
   * - 240 × 10 µm nfet and pfet, well on vdd
     - 6.5 Ω, 24 dB
     - 8.5 Ω, 22 dB
     - 126 Ω, 5.0 dB
     -
     - replaced
   * - 1600 × 5 µm pfet, switched well
     - 1.7 Ω, 35.2 dB
     - 1.6 Ω, 36.2 dB
     - 6.7 Ω, 23.9 dB
     - 2.7 Ω, 31.4 dB
     - widened
   * - 1800 × 5 µm
     - 1.6 Ω, 36.3 dB
     - 1.4 Ω, 37.2 dB
     - 6.0 Ω, 24.8 dB
     - 2.4 Ω, 32.4 dB
     - widened
   * - 2000 × 5 µm
     - 1.4 Ω, 37.2 dB
     - 1.2 Ω, 38.1 dB
     - 5.4 Ω, 25.7 dB
     - 2.2 Ω, 33.3 dB
     - kept

The kept short reads 25.7 dB at both crossings of ss, -40 C, 1.62 V, and 20.9 dB at sf, -40 C, 1.62 V, which is not a locked corner. Released, it leaks at most 4.9 nA (ss_hot) into an input held 200 mV from the other. It loads each input with 4.3 pF at tt against 2.8 pF before, and the response at tt did not move (gain 5.83 dB, edges 2.10% and 0.62%, image rejection 31.41 dB before and after).

Test mux
~~~~~~~~

The system bench compares the AC reading at atest from 0.5 to 5 MHz with a single RC pole built from the DC path resistance, and allows 10%. Two effects limit the width. Junction capacitance inside the tree adds error in proportion to width, and a path near threshold has a small-signal resistance well below its DC resistance, which adds error at 0.5 MHz in proportion to the drop across the switches. The bias tap at about 0.73 V is carried by the nfets, and its DC reading must stay within 10 mV of what the median path predicts. The figures below come from a scratch deck that drives the taps at the system bench's levels (1.0 V and 0.73 V for the bias tap) with the 10 pF and 1 MΩ pad.

.. list-table:: Tap path at ss_cold and worst AC error of the pad reading
   :header-rows: 1

   * - pfet width each gate
     - Path at ss_cold
     - AC error ss_cold
     - AC error tt
     - Result
   * - 8 µm, well on vdd
     - 236 kΩ
     - 45%
     - 3.4%
     - replaced
   * - 40 µm, well on vdd
     - 137 kΩ
     - 91%
     - 4.4%
     - rejected
   * - 100 µm, well on vdd
     - 47 kΩ
     - 29%
     - 9.0%
     - rejected
   * - 200 µm, well on vdd
     - 33 kΩ
     - 21%
     - 16%
     - rejected
   * - 10 µm, switched well
     - 64 kΩ
     - 31%
     - 1.7%
     - rejected
   * - 20 µm, switched well
     - 40 kΩ
     - 16%
     - 2.2%
     - rejected
   * - 40 µm, switched well
     - 31 kΩ
     - 8.8%
     - 3.4%
     - rejected
   * - 60 µm, switched well
     - 28 kΩ
     - 6.3%
     - 4.5%
     - kept
   * - 80 µm, switched well
     - 27 kΩ
     - 5.5%
     - 5.6%
     - rejected

Each pfet of the kept tree has its own well, tied to its tap side by a minimum pfet while it conducts and pulled to vdd by another while it is off. The first version left the 28 wells unseeded. The operating point of the core then took 6 to 13 s at ff_cold instead of under 1 s, and a loops run at ff_cold took 941 s of CPU against 79 s. A .nodeset at 1.0 V on every well inside ossiq_atest restored direct convergence at ff_cold (81 s for the loops run) but broke it at tt, where a response run took 196 s of CPU against 47 s. The seeds now follow select 0, which every bench but the system bench leaves on the mux. Wells of conducting pfets are seeded at the tap level, those below the missing leaf 0 at 0 V and the rest at vdd. The response run at tt then takes 44 s and the loops run at ff_cold 86 s, with no gmin stepping.

benches/atest_select.sp now also reads each tap at 0.6 V with every other tap at 1.0 V, the order in which a leaking switch or a forward well junction would pull the reading up. The path is 17.5 kΩ (ff_cold) to 28.0 kΩ (ss_cold) over both orders with no wrong code.

The system bench at ss_cold then passes with the short at 25.72 dB, the tap path at 27.88 kΩ, no tap error, a worst AC error of 6.3% and image rejection of 31.7 dB. With the seeds it took 243 s of CPU, against 188 s and 236 s in two runs with the old short and mux. The operating points that follow a change of select at ss_cold need gmin stepping with either mux (five to seven of eight in a deck that steps through eight codes), and take 37 s with the new mux against 33 s with the old one.

Bank switches
~~~~~~~~~~~~~

The unit switch is an nfet of 4/0.15 µm and a pfet of 20/0.15 µm with its well on f, so the pfet already has no body bias. At 1.0 V it measures 605 Ω at tt, 389 Ω at ff_cold and 2.9 kΩ at ss_cold. At the crossing of ss transistors with low resistors and capacitors at -40 C and 1.62 V, the bank tunes to code 14 (29 units), where each unit's share of the 94.8 Ω phase-lead resistance is about 2.7 kΩ. The switched units then carry about twice the lead of the fixed ones, and the gain falls to 5.37 dB. The pfet was widened in three attempts, with the nfet unchanged.

.. list-table:: Bank switch width, gain at the crossing and phase margins at ff_cold
   :header-rows: 1

   * - pfet a unit
     - Unit at ss_cold
     - Gain at ss_cold_low_rc
     - Differential margin ff_cold
     - Common-mode margin ff_cold
     - Result
   * - 20 µm
     - 2.9 kΩ
     - 5.37 dB
     - 48.6°
     - 41.2°
     - kept
   * - 40 µm
     - 1.4 kΩ
     - 5.55 dB
     - 48.0°
     - 39.9°
     - reverted
   * - 60 µm
     - 0.9 kΩ
     - 5.61 dB
     - 47.4°
     - 38.7°
     - reverted
   * - 100 µm
     - not measured
     - 5.67 dB
     - 46.4°
     - 36.6°
     - reverted

With 60 µm the response at tt (gain 5.90 dB, edges 2.11% and 0.07%, image rejection 31.58 dB), at ff_cold (5.79 dB, 0.19% and 0.71%, 31.56 dB) and at ss_cold_nominal_rc (5.79 dB, 0.45% and 2.55%) stayed within their limits. The gain at the crossing rises by about 0.12 dB for every kΩ taken off the unit, which puts an ideal switch near 5.72 dB. The rest of the gap to the 5.8 dB of the locked corners is not in the switches.

Every step of width costs common-mode phase margin at ff_cold, code 0. An off group hangs its MIM units on f through the junction of its pfet, so the feedback capacitance seen above the amplifier's bandwidth grows with the width. The common-mode margin at ff_cold is already below its 45°, so no widening was kept. A switch small against its share at every corner needs a gate driven beyond the supply, which the macro does not have, or a lower-threshold device, which is not among the four devices that Ossiq uses. The crossing stays within the specification's 5 to 7 dB with 0.37 dB to spare.

Common-mode error after the larger tail
---------------------------------------

Taking the tail from 64 to 72 units for noise moved every output common mode 17 mV off vcm at tt, and the startup bench, which waits for the common modes to come within its window, reported no settling at any corner (sign-off run of 2026-12-22). The CMFB diode feeds the first-stage loads 1:8, which balanced the 64-unit tail exactly, so the extra 20 µA a side had to come from an offset of the CMFB pair. The loads are now 18 units, 1:9, and the error is back to 1.5 to 3 mV (loops bench, all four corners, no mismatch). The larger load gate area costs common-mode margin: 46.2° at ff_cold, code 0, against 50.4° before.

Test mux leaked onto the pad when off
-------------------------------------

At ff, 85 C (both fast crossings) the pad read 10.1 mV through its 1 MΩ with the mux off, against 1 mV in benches/atest_select.sp. Codes 0 and 15 select the missing leaves under a0 and a7, so the three upper levels of the tree still conduct from the pad down to a0 or a7, where the 60 µm pfet of the neighbouring off switch leaks about 10 nA from its tap. A 1/0.15 µm nfet now pulls a0 to vss while sel0 is low and a7 while it is high, exactly when those nodes sit under a missing leaf, so the off pad is held at vss through the tree. atest_select gives no wrong code at tt, ss_cold, ff_cold and the four crossings, and the system bench at tt reads 0.1 µV off.

Operating points after the input short was turned on
----------------------------------------------------

The offset bench tunes with the short off and then turns it on with an alter of its source. The guesses for the short's drivers and wells were those of the short off, so every operating point that followed (the shorted offset and the four taps) needed gmin or source stepping at ss_cold and ff_cold and in most mismatch samples, and offset runs at ff_cold took up to 120 s. With the short on from the start and guesses for that state, every operating point at ss_cold converged directly. The harness now sets the short from a parameter that the guesses follow, and the offset bench turns the short on with alterparam and reset, then applies the tuned code again (benches/apply_code.inc). At ff_cold nine of ten mismatch samples then converge directly in every state, and at ss_cold only the last tap needs gmin stepping (signoff sim, offset).

Tuned code chosen by edge error
-------------------------------

The code search had been changed to take, of the two codes whose centres lie either side of 2.5 MHz, the one with the smaller worse edge error. That is not the specification's tuned code, which is the code whose centre lies closest to 2.5 MHz, and it hid a miss at ss_cold. With the closest centre, ss_cold tunes to code 1, where the centre lies 3.2% high, and the lower edge is 8.7% off against 5% (``signoff sim signoff/ossiq.toml response --corner ss_cold --samples 0``). The search now takes the closest centre, the lower code on a tie, and a test on the ideal stand-in core fails a search that chooses by edge error.

The error was not the code step alone. In a pure scaling of RC every edge moves by the centre's share, 3.2% here. The measured passband was also 2 to 3.5% narrower than 0.6 of its centre at every corner (0.579 at ss_cold, 0.589 at tt and ff_cold), and a narrow band moves the lower edge by 1.5 times that on top of the centre. The amplifiers' residual excess phase and the bank switches' own phase lead, which changes with the code, take that much damping. Three changes were measured at the four locked corners with no mismatch.

.. list-table:: Passband at the closest-centre code (lower and upper edge error, bandwidth over centre)
   :header-rows: 1

   * - Change
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - none
     - code 6: 0.71%, 2.99%, 0.589
     - code 1: 3.02%, 3.24%, 0.580
     - code 1: 8.74%, 1.86%, 0.579
     - code 13: 1.78%, 1.63%, 0.589
   * - phase lead 15% longer
     - code 5: 4.24%, 1.63%, 0.593
     - not run
     - code 1: 7.01%, 1.61%, 0.584
     - not run
   * - damping, input and feedback units 3.5% shorter
     - code 6: 3.63%, 2.01%, 0.605
     - code 1: 1.25%, 2.26%, 0.597
     - code 1: 4.56%, 2.89%, 0.595
     - code 13: 2.41%, 0.63%, 0.606
   * - kept: phase lead 15% longer, cross-coupling units 0.5% and other units 2.6% shorter
     - code 5: 2.01%, 2.65%, 0.603
     - see the sign-off run
     - code 1: 4.83%, 2.64%, 0.594
     - see the sign-off run

The kept version widens the band by the amount the amplifiers take, and shortens the cross-coupling strings by 0.5%, which moves every centre up by that much, so that ff_hot_high_rc tunes to code 1 and not to code 0, the end of the range. The lower edge at ss_cold stays the closest of the edge figures to its limit, because the code step at the slow end of the range is 6% of the capacitance and the centre there lies close to half a step from 2.5 MHz.

Zero resistors starved at ff, 85 C, 1.98 V
------------------------------------------

At the crossing ff_hot_high_rc (ff, high resistors and capacitors, 85 C, 1.98 V) the loops bench gave 26.8° differential margin on the stage 1 amplifiers at code 0, crossing at 280 MHz, and 24.3° common-mode margin on xa4 at code 0, crossing at 140 MHz. Even the tuned code 1 gave only 29.5°. At ff_cold the same amplifiers at code 0 cross at 176 MHz with 63.3°, although their Miller capacitors are smaller there.

The zero resistor units are nfets whose sources sit on the first-stage node, one driver V_SG below vdd. ossiq_zbias sets their gates one V_GS of its level device above a replica of that node, and the level device takes its current from a pfet source on vdd. At ff and 85 C with high resistors the second stage runs at 179 µA, the driver needs only 0.88 V, and the first-stage node sits at 1.10 V. With 1.1 V of body bias the zero nfets' threshold is 0.78 V, so their gates would have to reach 1.97 V, 10 mV under the supply. The pfet source runs out of drain room with zg at 1.91 V. The level device then carries 2.6 µA in place of about 4.3 µA, and the zero units get 28 mV of overdrive. The operating point of xa1 at code 0 shows that no other corner comes close (fixed group of 16 units, no mismatch).

.. list-table:: Zero resistor bias of xa1 at code 0, before the fix
   :header-rows: 1

   * - Corner
     - First-stage node (V)
     - zg under vdd (mV)
     - Zero overdrive (mV)
     - Fixed group (kΩ)
     - Fixed group × gm of the driver
   * - tt
     - 0.76
     - 163
     - 86
     - 1.29
     - 2.96
   * - ss_hot
     - 0.66
     - 132
     - 82
     - 2.05
     - 3.85
   * - ss_cold
     - 0.44
     - 283
     - 85
     - 0.94
     - 2.26
   * - ff_cold
     - 0.84
     - 203
     - 93
     - 0.74
     - 2.21
   * - ss_cold_nominal_rc
     - 0.42
     - 290
     - 93
     - 0.87
     - 2.30
   * - ss_cold_low_rc
     - 0.41
     - 301
     - 104
     - 0.79
     - 2.34
   * - ff_hot_low_vdd
     - 0.71
     - 106
     - 84
     - 1.73
     - 3.45
   * - ff_hot_high_rc
     - 1.10
     - 70
     - 28
     - 3.07
     - 5.53

With 3.07 kΩ in series, the 2 pF Miller bank of code 0 leaves the first-stage node above about 25 MHz. The loop gain then falls more slowly (8.9 dB at 100 MHz on xa1's differential loop) and crosses at 280 MHz, where the amplifier's higher poles have taken the phase. The common-mode loop runs through the same Miller path and loses its margin in the same way. The bias currents, the output pole and the CMFB are not the cause. In a scratch deck that moved only the zbias pfet source and its diode onto an ideal supply 0.4 V above vdd, zg rose to 1.970 V, the zero overdrive to 89 mV and the fixed group to 1.60 kΩ, and the margins at code 0 rose to 68.2° on xa1 (differential) and 74.0° on xa4 (common mode).

The first-stage node cannot be moved down instead. At ss_cold it sits at 0.44 V over a tail at 0.28 V, and the input pair's saturation voltage is 54 mV, so the 60 to 100 mV that ff_hot_high_rc needs would leave the pair at the edge of saturation in the cold.

Each nfet unit now has a pfet of 0.42/0.25 µm beside it, with its well on vdd, one for every Miller capacitor unit, so rz·c stays equal in every group. The fixed group's pfets have their gates on vss, and each switched group's pfets have theirs on its code complement, so they switch with the group. Their gate drive is the first-stage node's own level, so they conduct only where that node sits high. At ff_hot_high_rc the fixed group falls from 3.07 to 1.49 kΩ (stage 1) and from 3.93 to 1.67 kΩ (biquad, 0.8 µm units), 2.7 and 3.0 times 1/gm of the driver. At ff_hot_low_vdd it moves by 2.2% and 2.9%, and at the four locked corners by 0.7% at most. The change adds 60 MOS to the core (10 an opamp), which costs 0.1 to 0.3 s of load and operating point a run.

.. list-table:: After the fix, commit c1709dd, no mismatch samples unless stated
   :header-rows: 1

   * - Bench
     - Corner
     - Before
     - After
   * - loops, differential and common-mode margin
     - ff_hot_high_rc
     - 26.8°, 24.3°
     - 57.3° (xa5, code 15), 61.9° (xa6, code 0)
   * - loops
     - ss_cold_nominal_rc, ss_cold_low_rc, ff_hot_low_vdd
     - 53.7° and 53.2°, 51.0° and 48.0°, 54.2° and 57.1°
     - 53.8° and 53.3°, 51.1° and 48.1°, 54.7° and 57.4°
   * - loops
     - tt, ss_hot, ss_cold, ff_cold
     - 56.0° and 55.3°, 47.6° and 50.8°, 57.0° and 59.0°, 48.1° and 46.2°
     - 55.9° and 55.1°, 47.4° and 50.6°, 57.0° and 59.1°, 48.3° and 46.2°
   * - response, gain, edge errors, image rejection
     - ff_hot_high_rc
     - 5.82 dB, 1.21% and 4.07%, 31.88 dB
     - 5.89 dB, 2.73% and 3.39%, 31.93 dB
   * - noise
     - ss_hot
     - 119.3 µV
     - 119.3 µV
   * - im3
     - ss_hot, ss_cold
     - -59.3, -55.9 dBc
     - -59.3, -55.8 dBc
   * - power
     - tt
     - 9.36 mW
     - 9.36 mW
   * - startup settling
     - tt, ss_hot, ss_cold, ff_cold
     - 0.053, 0.06, 0.06, 0.049 µs
     - 0.065, 0.060, 0.063, 0.071 µs
   * - image rejection and offset, worst of ten mismatch samples
     - ff_cold
     - 30.86 dB, 6.16 mV
     - 30.69 dB, 7.07 mV

The former figures are those of the sign-off runs in the README's results and in the crossings record, except at ff_hot_high_rc and ff_cold (loops) and at tt and ff_cold (startup), which were run again on the former design. Response rows at the four locked corners stay within 0.02 dB and 0.03% of their former figures. The added devices change the mismatch draws of the whole core, so the ten samples at ff_cold are new draws and cannot be compared one by one with the former ones. In those ten, no operating point of the code search, the short or the taps needed gmin or source stepping. The nominal offset run at ss_cold still needs gmin stepping on its last tap, now followed by source stepping (3 steps against 2).

Operating points at ff_cold and at the test taps
------------------------------------------------

Mismatch sample 7 at ff_cold fell back to gmin stepping in every operating point of the code search (18 steps, 99 s of CPU for a response run against about 8 s), although every guessed node lay within 63 mV of its solution. At ss_cold the offset bench's last tap needed gmin stepping in five samples of ten, and ff_cold sample 7 failed there in all five operating points with the short on (14 steps). Neither came from one wrong guess. A deck that starts from the converged solution converges in 9 to 11 iterations, and sample 7 converged directly once any of several groups of guesses (the bias outputs, or three of the mux wells) was moved to its solution, so the guesses were only just good enough at ff_cold. To find what made them marginal, every guess was moved by a fixed-seed random offset within ±2 mV, and the first operating point of ten ff_cold samples was solved for each draw, with groups of nodes started from the solution instead. These draws ran on the mux with the nfet ties described below, and the former mux gave 3 of 30 with the guesses alone.

.. list-table::
   :header-rows: 1

   * - Started from the solution
     - Operating points that fell back
   * - nothing (the guesses alone)
     - 6 of 20
   * - every node inside the six amplifiers
     - 6 of 20
   * - bias nodes and bias outputs
     - 4 of 20
   * - the test mux's a0 to a7, or its r1 to r14
     - 0 of 20
   * - the test mux's b0 to b3 and c0 to c1 only
     - 20 of 20

The 28 nodes of the test mux tree had no guess. Started from 0 V, the tree loads the thirteen taps, which are the amplifier outputs and vcm, through their 20 kΩ resistors while Newton starts. With the tap resistors replaced by 20 MΩ in a scratch deck, the former guesses fell back in 0 of 30 draws against 3 of 30. Every tree node is now guessed at the level of the leaf that it carries, the bias tap at 0.73 V and the missing leaves 0 and 15 at vss.

The three wells above a0 at select 0 (ws1_0, ws2_0 and ws3_0, and ws1_7, ws2_3 and ws3_1 above a7 when the tree reaches it with sel0 high) had no DC path. The pfet tie has its gate and its source at 0 V when the tree reaches a grounded leaf, and the pull-up is off. Those wells floated on leakage at 0.12 to 0.14 V at ff_cold and 0.01 to 0.08 V at ss_hot, so their 0 V guess could not be exact, and a 100 GΩ load moved ws1_0 from 0.116 V to 0.104 V (about 12 GΩ). Sample 7 had converged directly with those three guesses at 0.05 V or at the floating level. Each of the six wells now has a minimum nfet tie gated like its level's nfet, which holds it at vss.

The offset bench selected the taps with alter alone, so the guesses still described select 0, with 6 to 25 of the 28 wells guessed up to vdd away from their levels. The guesses of the tree and its wells now follow a parameter select (benches/opguess.inc), and the offset bench sets it with alterparam and reset for each tap, as it does for the short.

With both changes, op_direct and op_direct_taps are 0 in each of ten mismatch samples at tt, ss_hot, ss_cold and ff_cold (signoff sim, response and offset), and 0 of 40 jittered draws fell back at ff_cold with either mux. The response run of ff_cold sample 7 takes 7.8 s of CPU against 99 s, and its offset run 11.6 s against 70 s. The four resets add 2.6 s to an offset run at tt (12.4 s against 9.8 s). Response figures without mismatch are unchanged at tt, ss_cold and ff_cold, vos_mv is unchanged to five digits in the ten ff_cold samples, and the tap offsets move by up to 0.03 mV, which lies within ngspice's default tolerance between two separately solved operating points. The off pad at ff, 85 C reads up to 10.0 µV against 9.0 µV (benches/atest_select.sp), and the tap path stays at 17.5 to 28.0 kΩ with no wrong code at tt, ss_hot, ss_cold, ff_cold and the two ff, 85 C crossings.

Gain margin at the cold crossing with low passives
--------------------------------------------------

With the band widened for the closest-centre code, the gain at +2.5 MHz fell to 5.58 to 5.76 dB at the locked corners and to 5.16 dB at ss_cold_low_rc (ss, low resistors and capacitors, -40 C, 1.62 V), 0.16 dB inside the specification's 5 to 7 dB, where the bank switches conduct worst (see the switch section above). The stage 1 input units are now 4.66 µm long, 3% shorter than the feedback units, which raises the gain by 0.23 dB everywhere: 5.85 dB at tt, 5.99 dB at ss_hot, 5.80 dB at ff_cold, 5.38 dB at ss_cold_low_rc and 6.04 dB at ff_hot_high_rc, with codes, edges and image rejection unchanged (``signoff sim ... response --samples 0`` on each configuration). The differential input resistance falls from 7.07 kΩ to about 6.85 kΩ at tt. The switches themselves are not changed.

Start-up ramps began from the operating-point guesses
-----------------------------------------------------

The startup bench says that every node starts at 0 V, because its two transients run with uic while vcm and the inputs rise with the supply. On the stand-in core with known time constants (``tests/cases/startup_core.spice``), the 1 µs ramp settled in 2.95 µs where a start from 0 V gives 3.69 µs. Under uic ngspice loads each .nodeset value as the node's initial voltage, so the 24 signal nodes seeded at 1.0 V by ``benches/harness.inc`` and the bias and amplifier nodes seeded by ``benches/opguess.inc`` start at their guesses. On the macro at tt the effect is small. ``signoff sim signoff/ossiq.toml startup --corner tt --samples 0`` gave 0.0210 µs for the 1 µs ramp, and a scratch copy of the deck with uic removed, whose transients start from the operating point with the supply at 0 V, gave 0.0218 µs, with the other three cases unchanged (0.064 µs after the release, 0 after the tap selection and the 100 µs ramp). Both transients now run without uic, so they start from the operating point with the supply at 0 V, and the stand-in's test of a start from 0 V passes.

Array wiring loaded the banks unequally
---------------------------------------

The first drawn array routed every channel with one track order and laid out the trunks by group, ``f`` of all eight banks first, so ``i1p`` and ``q2n`` always lay beside a shield or a ``vss`` trunk. Summed by node pair, the extraction gave ``a_i1p`` 399 fF and ``a_q2n`` 350 fF on the vss net against 58 fF for the other banks, and ``f_i1p`` 215 fF against 19 fF. Where one group's trunks ended and the next group's began, a trunk of i1 lay beside a trunk of q2, and at codes that switch one of them on and the other off, one integrator's output reached the other's summing node (125 fF differentially at code 10). Every unit's strap also faced the top plate of the next bank. The I/Q match bench holds every other port at vss and could not see any of it. The tracks now run in p/n pairs whose order turns from row to row, the trunks are grouped by integrator with a ``vss`` trunk after each, and odd columns are mirrored. The array's own bench now reads the whole capacitance matrix, and rows hold the spreads to vss and the coupling between integrators (Capacitor array layout, Wiring loads before and after).

Margins at 85 C on the balanced array
-------------------------------------

On the balanced array the loops bench lost up to 4.3° at 85 C against the first cut (``signoff sim signoff/ossiq.toml loops --corner tt --samples 0``, and the same at ff_cold). At tt, 85 C, 1.8 V the common-mode margin fell from 47.1° to 43.5° and the differential margin from 44.4° to 41.9°, both on xa3 and xa4 at code 0, whose differential crossing rose from 141.7 to 161.3 MHz. At -40 C the margins rose by up to 0.9°. The balanced array carries less capacitance on every node once the couplings to other banks are counted (a bottom plate 1.22 pF against 1.36 to 1.38 pF, a ``g1`` node 0.14 pF against 0.38 pF). On scratch copies of the extracted netlist, 300 fF more on every bottom plate, 200 fF on every ``f`` node or 200 fF on every switched group each recovered only 0.1 to 1.5° at tt, 85 C, 1.8 V, so no one kind of node explains the loss. The amplifiers are not changed, and the margin rows stay open.

Phase margins over the range
----------------------------

The locked corners put the slow transistors at 1.62 V only. Swept over 1.62, 1.8 and 1.98 V and -40, 27 and 85 C (``signoff sim signoff/ossiq.toml loops --samples 0 --at vdd=1.62,1.8,1.98 --at temp=-40,27,85``, schematic blocks with the first drawn array), the first-cut compensation failed inside the specified range. At ss, high RC, 85 C, 1.8 V the stage 1 amplifiers crossed at 231 MHz with 39.4° of differential margin at code 0, and xa6 had 42.3° of common-mode margin. tt at 85 C, 1.8 V gave 44.4°, and ff, low RC, -40 C, 1.62 V gave 44.8° on xa5 at code 15.

Each Miller group's series switch was its zero resistor, one equal triode unit per capacitor unit, so r_z fell as 1/C_c with the code. The triode unit also rose with temperature much faster than 1/gm of the second stage. At ss, 1.8 V the stage 1 fixed group measured 0.92, 1.46 and 2.42 kΩ at -40, 27 and 85 C, so r_z·gm2 went from 2.2 to 4.6. Part of it is the zero bias replica: in the cold its node sat 50 mV above the first-stage node it copies (0.673 against 0.624 V at ss, -40 C, 1.8 V), so the zero units got that much more overdrive than the replica. The replica pfet runs at its own V_GS as drain voltage while the driver sees about 0.8 V, which is consistent with that offset but was not isolated. In the heat at code 0 the zero fell far below the second pole, the loop gain stayed flat above it, and the crossing moved up to 231 MHz. A hand estimate puts the pole of the zero resistor with the first-stage node near that frequency, which would account for the lost phase; it was not measured on its own. In the cold at code 15 the zero rose far above the second pole and left it uncancelled.

The attempts below were measured with copies of the loops deck at fixed codes 0 and 15, on the worst points of the sweep, except where a row names the loops bench.

.. list-table::
   :header-rows: 1

   * - Change
     - Result
     - Outcome
   * - zero units 1.3 and 1.6 times wider in every amplifier
     - xa1 at ss, high RC, 85 C, 1.8 V, code 0: 60.9° and 70.7° (from 39.7°), xa6 common mode 54.9° and 59.7°. xa5 at ff, low RC, -40 C, 1.62 V, code 15 fell to 42.1° with 1.0 µm units against 46.9° with 0.8 µm.
     - not kept alone, because the cold end lost what the hot end gained
   * - Miller units of the biquad's last integrator from 7.7 to 8.6 and 9.5 µm
     - 9.5 µm with 1.0 µm zero units: 52.9° worst of codes 0 and 15 at both points (xa5)
     - kept for the biquad
   * - one zero resistor for the whole bank, the switched groups behind it
     - code 15 in the cold rose to 74 to 85°, code 0 did not move, and code 15 in the heat fell to 48.9° (xa3, ss, high RC, 85 C, 1.8 V) and to 45.7° on the loops bench at ss, low RC, 85 C, 1.98 V (xa1)
     - reverted
   * - switched zero units half the width of the fixed group's, so r_z falls by a third from code 0 to code 15
     - 52.0° worst of four points, where the single resistor gave 45.7°
     - kept
   * - on the balanced array, biquad first integrator at 8.6 µm and 1.1 µm zero units
     - 46.6° on the loops bench at ss, low RC, 85 C, 1.98 V, code 0 (xa3), because the lighter wiring raised its crossing from 142 to 173 MHz. 9.5 µm with 1.2 µm units gave 53.6° at that point and 57.9° at ff_cold, -40 C, 1.62 V.
     - 9.5 µm and 1.2 µm kept for all four biquad amplifiers

The kept compensation is 7.7 µm Miller units with 1.45 µm zero units in stage 1, and 9.5 µm units with 1.2 µm zero units in the biquad, each with switched zero units of half width. The biquad amplifiers' unity-gain frequency fell by a factor of 1.52, so the phase-lead legs of the biquad banks went from 4.3 to 7.2 µm. The larger G/ω_t term then lowered the centre by about 1% and narrowed the band. ss_hot tuned to code 0, the end of the range, with a lower edge error of 6.3%, and the ratio of bandwidth to centre was 1.175 to 1.186 at the corners in place of 1.2. The cross-coupling units went from 4.925 to 4.83 µm, which raises every centre by 1.5%, and every other unit from 4.82 to 4.55 µm (the stage 1 input units from 4.66 to 4.40 µm), which restores the ratio.

The rows that the phase lead and the strings set, before and after, without mismatch (``signoff sim signoff/ossiq.toml response noise --samples 0`` at each corner, schematic blocks with the drawn array, and the noise row of the clean-clone sign-off run). Before is the signed-off design on the first drawn array, after is commit 52db48e on the balanced array, so the after column also carries the array's change. Each cell gives before, then after.

.. list-table::
   :header-rows: 1

   * - Row
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - tuned code
     - 5, 5
     - 1, 1
     - 1, 1
     - 13, 13
   * - gain (dB)
     - 5.85, 5.87
     - 5.99, 5.99
     - 5.92, 5.92
     - 5.80, 5.83
   * - lower edge error (%)
     - 1.96, 0.16
     - 0.99, 2.99
     - 4.76, 3.56
     - 1.92, 3.72
   * - upper edge error (%)
     - 2.64, 1.94
     - 2.51, 2.24
     - 2.63, 3.10
     - 0.95, 0.33
   * - image rejection (dB)
     - 30.49, 29.85
     - 31.29, 30.57
     - 30.59, 29.89
     - 30.83, 30.12
   * - noise (µV)
     -
     - 114.7, 110.3
     -
     -

The widest edge error fell from 4.76% to 3.72%. The image rejection without mismatch fell by 0.6 to 0.7 dB at every corner, with the ratio of bandwidth to centre at 1.20 to 1.23 against 1.19 to 1.21 before. That ratio accounts for about 0.3 dB in the third-order prototype, and the rest was not traced to a cause.

Every run slowed by the extracted opamps
----------------------------------------

Magic writes each finger of a drawn transistor as its own instance, so the first extraction of the two opamp cells held 476 kit MOS instances each against 51 in the schematic, about 2,900 over the six amplifiers. A response run at tt took 4 min 10 s of wall time against 49 s with the same cells merged, with the same figures to five digits (``signoff sim signoff/ossiq.toml response --corner tt --samples 0``), because ngspice's load time grows faster than the number of kit instances (tool notes). The whole sign-off would have gone far beyond 150 CPU minutes. ``make pex`` now merges the parallel fingers of Magic's extraction into one instance with m=N mult=N, keeping every capacitance, and the configurations simulate that netlist (Opamp layout, Extraction and merged fingers).

Full-width tracks on the drawn opamp
------------------------------------

The first cut of the opamp ran every metal 2 track over the whole width of its column, whichever side the net's devices lay on. The extraction gave 122 and 134 fF on the inputs and 231 and 268 fF on the first-stage nodes, and the amplifier's margin at ff_cold, -40 C, 1.62 V fell to 45.3° against 47.8° on the schematic (``signoff sim signoff/ossiq_opamp.toml amp --corner ff_cold``). On the macro the loops bench gave 48.9° on xa1 at code 0 there, below the 50° stretch aim. Each track now runs from its net's trunk over its own stubs only, which gave 109.5 and 117.7 fF on the inputs, 169.9 and 194.6 fF on the first-stage nodes, 46.6° on the amplifier and 50.1° on the macro at the same point.

Replica integrator could not reach its input level
--------------------------------------------------

The first replica held its integrator's input at 7/8 of the supply with an nmos pair over a pmos mirror. The pmos diode needs about 1.15 V at 1 µA (w/l 1 at l 2 µm), so the pair left saturation and the input settled 0.3 V below its reference, and the period came out 2.4 µs in place of 1 µs. The integrator now works at 1/8 of the supply with a pmos pair, the bank is reset to vss, and the current comes in through a pmos mirror.

Replica dumped several packets a period
---------------------------------------

With the reset pulse repeating every two delays while the comparator output stayed high, the slow rise of vo after a packet let two or three pulses through, each before vg had settled, and the periods scattered between 1.05 and 1.40 µs. The pulse is now followed by a hold-off of about 400 ns from the slow discharge of its own node, so a trip gets one packet. A first version of the hold-off charged the same node through the slow resistor and sat at the inverter threshold, which gave no hold-off at all.

Replica period followed the integrator's lag
--------------------------------------------

The packet is the bank's charge at vg when the dump switch opens, so any error of vg against vx moves the period by its share of vx (225 mV at 1.8 V). With 1.8 µA in the integrator's pair and 1.4 pF of Miller capacitance, vg sat 15 mV above vx while vo ramped, 6.6% of the period, and the loop took code 0 in place of code 1 at ss_hot, where the pair's transconductance is lowest. The pair now runs at 28 µA with 0.7 pF, which brings the lag to about 2 mV at tt.

Replica leaked with ren low
---------------------------

The first replica drew 0.41 µA with ren low at ff, 85 °C, 1.98 V, almost all of it through the off stacks of its l = 0.15 µm logic, about 60 nA a gate. Every logic and enable device is now l = 0.5 µm, which leaves 0.3 nA at the same corner. The dump, reset and trial switches keep l = 0.15 µm and see no voltage with ren low.

Standby current through the CMFB reference diode
------------------------------------------------

The first power-down opened only the CMFB diode on ``cmfb`` before pulling that node low. The standby bench then read 24.5 µA at tt. The reference diode still fed the error pair's tail through ``mref``, whose gate sits at ``vcm``, and ``msense`` passed that current on into the ``cmfb`` hold, because the sensed common mode had fallen below ``vcm``. Both diodes of the error amplifier are now opened by a switch in their drains, which also keeps the two loads matched in normal operation.

Outputs held at vss drew current from the inputs
------------------------------------------------

In the same first cut the four filter outputs were pulled to vss. With the inputs resting at 1.0 V the resistor network then carried 226 µA from the input pins into the holds at tt. The outputs are now held at ``vcm`` by transmission gates, so the network carries no current while the inputs sit at the common mode.

Short pfets leaked 1.5 µA at ff, 85 C
-------------------------------------

With the bias branches off, standby at ff, 85 C, 1.98 V was still 1.51 µA. A pfet of 0.15 um length leaks about 57 nA a micron there with its gate on its source and 1.98 V across it, against 2 pA for 0.25 um (operating point of one device, ``sky130_fd_pr__pfet_01v8``). The input short's 16 um driver pfet gave 0.69 µA of it with the short off, and the two 1 um pfets of the CMFB's new drain switches 0.68 µA over the six amplifiers. Both, and every other pfet that the power-down added, are now 0.25 um long, and standby fell to 0.17 µA.

Reset recovery of the load toggles against sload
------------------------------------------------

The first cut of the tuning loop toggled two flops on the rising edge of ``sload`` to tell the refclk side of a load and of a request, both cleared by ``rst_n``. At the slow Liberty corner the flow gave -1.25 ns of setup slack (-1.74 ns fast) on the recovery check of ``rst_n`` at the load toggle, because the serial timing lets ``rst_n`` rise 2 to 4 ns after a falling ``sclk`` edge, just as ``sload`` may rise. The load toggle now changes only once ``sclk`` has shifted a bit after reset, and the request toggle only for a word with its request bit set, which the reset word has clear. Both flops therefore sample their own state at the first load after reset, and the recovery and removal checks of ``rst_n`` at these two flops are taken out of the constraints with that reason.

Routed controller with undriven outputs
---------------------------------------

The same first cut was refused by the flow's annotation check, which found drivers with no parasitics: the SUM outputs of five half adders that the stock flow maps comparisons onto, seven more dummy loads of the larger clock tree, and the unused output of a tie cell for the constant 1 at the input of the refclk reset synchroniser. Each drives no net, so the SPEF has nothing for it. The flow now maps no adders (``ADDER_MAP_FILE`` empty), clock tree synthesis inserts no dummy loads (``-dont_use_dummy_load``), and the synchroniser's first stage samples ``rst_n`` itself in place of a constant, which is the same level once the reset is released.

Controller netlist slow in ngspice
----------------------------------

With the tuning loop the Yosys netlist grew from 26 cells (466 kit MOS instances) to 356 cells (4335 instances), 97 of them flip-flops and latches. ngspice's load time grows faster than the number of kit instances (tool notes), and the 1.2 µs gate-level test of the controller alone (``tests/test_ctrl_spice.py``) took 551 s of CPU with KLU and a 1 ns step limit, where it had run in well under its 300 s time-out before. It now passes with a 900 s time-out, in 548 s. A controller of 5 ms of interval and 10-bit counts cannot lose enough cells to undo this, so the fix is open. Every deck that includes the controller at transistor level, the system bench's ``ossiq_top`` among them, will pay this load time at each corner until the loop's part of the netlist is simulated some cheaper way.

Standby read through the tester's sdo load
------------------------------------------

Once the controller's reset word set the force bit, ``sdo`` sat high through power-down, and the standby bench read 1.81 µA at tt and 2.03 µA at tt, 85 C, 1.98 V. A deck with separate supplies for the controller and the replica showed 1.797 µA in the controller and 75 pA in the replica, while the controller alone drew 4.3 nA at tt: the current was the 1 MΩ that the deck had put on ``sdo``. In the radio ``sdo`` drives a CMOS input, so the deck now loads it with 1 pF only, and the clean-clone run of commit a4c9b74 read 0.012 to 0.031 µA at the corners.
