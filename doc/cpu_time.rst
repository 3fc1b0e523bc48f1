Run time
========

The figures below come from the run of ``.ci/run`` on a clean clone of commit c158c05 on 2026-12-22, on an 8-core machine, with every ngspice run on one thread. A run's time is taken from its folder, from the deck's creation to its last output, so it is the wall time of one single-threaded run while up to seven others ran beside it, and an upper bound on its CPU time. The whole ``.ci/run`` took 585 s of wall time. Of that, the tests took 35 s, the row checks of ``signoff/ossiq.toml`` 389 s and its fault 34 s, the checks of ``signoff/ossiq_caparray.toml`` 82 s (DRC 54 s) and the row checks of ``signoff/ossiq_crossings.toml`` 57 s. Earlier runs on clean clones took 731 s (commit 5663b10) and 666 s (174718e), before the offset bench turned the short on with guesses of its own.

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
     - 10.5, 9.3, 11.6, 20.4
     - 12.0, 10.2, 13.4, 100.5
   * - offset
     - tt, ss_hot, ss_cold, ff_cold
     - 10 each
     - 10.7, 10.5, 14.5, 17.8
     - 11.6, 11.3, 17.5, 70.9
   * - noise
     - ss_hot
     - 1
     - 7.5
     - 7.5
   * - im3
     - ss_hot, ss_cold
     - 1 each
     - 43.2, 44.4
     - 43.2, 44.4
   * - power
     - tt
     - 1
     - 11.7
     - 11.7
   * - loops
     - tt, ss_hot, ss_cold, ff_cold
     - 1 each
     - 38.6, 29.5, 41.2, 72.4
     - 38.6, 29.5, 41.2, 72.4
   * - startup
     - tt, ss_hot, ss_cold, ff_cold
     - 1 each
     - 20.5, 21.6, 23.2, 29.7
     - 20.5, 21.6, 23.2, 29.7
   * - system
     - tt, ss_hot, ss_cold, ff_cold
     - 1 each
     - 109.8, 108.9, 178.3, 199.1
     - 109.8, 108.9, 178.3, 199.1

These runs add up to 34.7 minutes. The planted start-up fault reruns the startup bench at the four corners (34 s of wall time with the four runs side by side). ``signoff/ossiq_crossings.toml`` runs response (8 to 11 s) and loops (31 to 42 s) at four crossings, 3.1 minutes in all, and ``signoff/ossiq_caparray.toml`` about 1.5 minutes, most of it DRC on one thread. A whole sign-off of the three configurations is therefore about 42 CPU minutes, about 21 minutes of wall time on a 2-core machine.

Every bench but the system bench stays under 60 s a run at tt. The system bench takes 110 s at tt: its core deck spends most of its 35 s in the 28 operating points of the tap checks, and its top-level transient of 8.8 µs takes about 55 s. The system bench runs longer at ss_cold and ff_cold, because its operating points after a change of the short or the select need gmin or source stepping (``signoff/pending``, row bench_cpu). Sample 7 of the response bench at ff_cold falls back in every operating point of its code search and takes 100 s.

The code search halves the code range and visits four or five codes in place of sixteen, which took a response run at tt from about 38 s to 12 s. The im3 transient settles for 4 µs in place of 10 µs, which gave the same -56.21 dBc at ss_cold and cut a run from 64 s to 44 s of CPU (``signoff sim``, no mismatch sample). The system transient runs 22 periods of the tone in place of 30 with a 4 ns step, and seeds the top level with the core's guesses, which took it from 213 s to 90 s at tt.
