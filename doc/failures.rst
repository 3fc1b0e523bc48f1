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

The first-cut amplifiers gave 126.5 µV at ss_hot against 120 µV. A per-device breakdown (benches/amp_noise.sp) put 85% of the opamp noise in the input pair, mostly thermal. The tail went from 48 to 64 units, the pair from 24 to 48 fingers of 8/1 µm, the loads from 12 to 16 units, and the Miller unit from 6.45 to 7.7 µm so that gm/C_c and the unity-gain frequency stay where they were. The noise is now 116.7 µV at ss_hot, with little margin against the 105 µV aimed at.

Common-mode margin at ff_cold
-----------------------------

With ideal bias sources the common-mode margin at ff_cold, code 0, was 42°. Degenerating the CMFB pair with 1 kΩ of poly, or narrowing it, raised the margin to 49 to 51° but broke direct convergence of the operating point, so both were reverted. With the real bias it is 41.1° on the last two amplifiers at code 0 (48.1° at code 15), against 45°, and the row stays open.

Loops bench held the Miller banks at the tuned code
---------------------------------------------------

After the code complements became inputs of the core, the loops bench still stepped only code[3:0] to codes 0 and 15. The Miller banks switch on the complements alone, so they stayed at the tuned code, and the bench reported 47.3° at ff_cold where the real margin at code 0 is 41.1°. The bench now sets the complements with the code, as the tuning search does.
