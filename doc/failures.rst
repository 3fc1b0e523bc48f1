Design failures
===============

Each entry gives what failed, its cause and the fix.

Operating point fell back to a transient solution
-------------------------------------------------

Every .op of the first-cut core, and so every .ac and .noise, failed gmin and source stepping and ended in ngspice's transient operating point, about 8 s each. It still failed with every bank group switched on, so floating groups were not the only cause. Newton started from 0 V on every node, next to the second DC state in which every amplifier has its outputs near 0 V. The benches now seed the 24 signal nodes (outputs and virtual grounds) at 1.0 V with a .nodeset, and each off capacitor group and off Miller group is held low by a weak pull-down instead of leakage. The operating point then converges directly in about 0.25 s at tt. The real start-up from the supply is shown by the startup bench, and every bench prints the worst amplifier common-mode error, so a run that lands on the dead state shows at once.

Core took 15 s to load
----------------------

ngspice spent about 15 s expanding the kit's MOS subcircuits of the first-cut core (about 780 instances, 360 of them unit switches of the banks), and the time grows faster than the count. Each bank group now has one switch written m=N mult=N, so r_on·C stays equal per group, and the code complements are made once in ossiq_codebuf instead of in every bank and amplifier. A response run at tt dropped from about 270 s to about 10 s of CPU, most of the gain coming from the operating point above.
