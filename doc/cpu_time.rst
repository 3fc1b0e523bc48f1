Run time
========

The figures below come from the sign-off run of ``.ci/run`` on a clean clone on 2026-12-22, on an 8-core machine, with every ngspice run on one thread. A run's time is taken from its folder, from the deck's creation to its last output, so it is the wall time of one single-threaded ngspice run while up to eight others ran beside it. It is an upper bound on that run's CPU time. The whole ``.ci/run`` took 719 s of wall time, of which the sign-off took about 680 s and the tests 30 s. Later runs on clean clones took 829 s and 834 s. The last, after the loops bench was corrected, changed only the phase margins.

.. list-table::
   :header-rows: 1

   * - Bench
     - Corner
     - Runs
     - Mean time a run (s)
     - Longest run (s)
   * - response
     - tt, ss_hot, ss_cold, ff_cold
     - 11 each
     - 38.6, 18.6, 21.9, 37.7
     - 52.1, 19.7, 29.6, 220.4
   * - offset
     - tt, ss_hot, ss_cold, ff_cold
     - 10 each
     - 37.8, 24.4, 38.2, 73.9
     - 61.4, 28.8, 44.7, 219.5
   * - noise
     - ss_hot
     - 1
     - 14.8
     - 14.8
   * - im3
     - ss_hot, ss_cold
     - 1 each
     - 52.9, 61.9
     - 52.9, 61.9
   * - power
     - tt
     - 1
     - 45.0
     - 45.0
   * - loops
     - tt, ss_hot, ss_cold, ff_cold
     - 1 each
     - 196.9, 48.5, 77.9, 67.4
     - 196.9, 48.5, 77.9, 67.4
   * - startup
     - tt, ss_hot, ss_cold, ff_cold
     - 1 each
     - 48.1, 21.8, 26.6, 28.2
     - 48.1, 21.8, 26.6, 28.2
   * - system
     - tt, ss_hot, ss_cold, ff_cold
     - 1 each
     - 139.5, 119.7, 185.3, 189.1
     - 139.5, 119.7, 185.3, 189.1

The runs add up to about 73 minutes, and the planted start-up fault, which reruns the startup bench at the four corners, adds about 2 minutes, so a whole sign-off run takes about 75 CPU minutes. On a 2-core machine that is about 40 minutes of wall time.

Measured alone with ``signoff sim`` and no mismatch sample, on an otherwise quiet machine, a response run takes 10 s at tt and 15 s at ff_cold, an offset run 17 s at ss_hot, noise 13 s at ss_hot, loops 31 to 93 s, startup 32 to 41 s, im3 86 to 90 s and system 113 to 137 s (ss_hot, tt). The loops bench at tt is over its aim of 60 s. A few mismatch samples at ff_cold still need ngspice's source stepping or transient operating point on some codes, which gives the longest response and offset runs.
