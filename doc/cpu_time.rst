Run time
========

The figures below come from the run of ``.ci/run`` on a clean clone of commit 174718e on 2026-12-22, on an 8-core machine, with every ngspice run on one thread. A run's time is taken from its folder, from the deck's creation to its last output, so it is the wall time of one single-threaded run while up to seven others ran beside it, and an upper bound on its CPU time. The whole ``.ci/run`` took 666 s of wall time. Of that, the tests took 31 s, the row checks of ``signoff/ossiq.toml`` 460 s and its fault 40 s, the checks of ``signoff/ossiq_caparray.toml`` 95 s (DRC 63 s) and the row checks of ``signoff/ossiq_crossings.toml`` 56 s. The run before it, on commit 5663b10 with the test mux's off leaves still open, took 731 s.

.. list-table:: signoff/ossiq.toml
   :header-rows: 1

   * - Bench
     - Corner
     - Runs
     - Mean time a run (s)
     - Longest run (s)
   * - response
     - tt, ss_hot, ss_cold, ff_cold
     - 11 each
     - 9.7, 8.8, 10.5, 19.5
     - 11.3, 9.2, 11.6, 100.4
   * - offset
     - tt, ss_hot, ss_cold, ff_cold
     - 10 each
     - 10.1, 10.3, 49.0, 62.9
     - 11.2, 11.3, 50.5, 118.0
   * - noise
     - ss_hot
     - 1
     - 7.2
     - 7.2
   * - im3
     - ss_hot, ss_cold
     - 1 each
     - 42.7, 49.9
     - 42.7, 49.9
   * - power
     - tt
     - 1
     - 12.2
     - 12.2
   * - loops
     - tt, ss_hot, ss_cold, ff_cold
     - 1 each
     - 38.4, 31.2, 40.1, 66.3
     - 38.4, 31.2, 40.1, 66.3
   * - startup
     - tt, ss_hot, ss_cold, ff_cold
     - 1 each
     - 22.7, 22.2, 20.4, 26.8
     - 22.7, 22.2, 20.4, 26.8
   * - system
     - tt, ss_hot, ss_cold, ff_cold
     - 1 each
     - 101.0, 95.4, 159.8, 183.8
     - 101.0, 95.4, 159.8, 183.8

These runs add up to 46.3 minutes. The planted start-up fault reruns the startup bench at the four corners (40 s of wall time with the four runs side by side). ``signoff/ossiq_crossings.toml`` runs response (8 to 11 s) and loops (31 to 42 s) at four crossings, 3.1 minutes in all, and ``signoff/ossiq_caparray.toml`` about 1.5 minutes, most of it DRC on one thread. A whole sign-off of the three configurations is therefore about 54 CPU minutes, about 27 minutes of wall time on a 2-core machine.

Every bench but two stays under 60 s a run at tt. The system bench takes 101 s at tt: its core deck spends most of its 35 s in the 28 operating points of the tap checks, and its top-level transient of 8.8 µs takes about 55 s. The offset and system benches run longer at ss_cold and ff_cold, because their operating points after the short or the select changes need gmin or source stepping (``signoff/pending``, rows op_direct_taps and bench_cpu). Sample 7 of the response bench at ff_cold falls back in every operating point of its code search and takes 100 s.

The code search halves the code range and visits four or five codes in place of sixteen, which took a response run at tt from about 38 s to 12 s. The im3 transient settles for 4 µs in place of 10 µs, which gave the same -56.21 dBc at ss_cold and cut a run from 64 s to 44 s of CPU (``signoff sim``, no mismatch sample). The system transient runs 22 periods of the tone in place of 30 with a 4 ns step, and seeds the top level with the core's guesses, which took it from 213 s to 90 s at tt.
