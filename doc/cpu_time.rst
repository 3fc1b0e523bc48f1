Run time
========

The figures below come from the run of ``.ci/run`` on a clean clone of commit e105f28 on 2026-12-23, on an 8-core machine, with every ngspice run on one thread. A run's time is taken from its folder, from the deck's creation to its last output, so it is the wall time of one single-threaded run while up to seven others ran beside it, and an upper bound on its CPU time. The whole ``.ci/run`` took 763 s of wall time. Of that, the tests took 49 s, the row checks of ``signoff/ossiq.toml`` 308 s and its three faults 284 s, the checks of ``signoff/ossiq_caparray.toml`` about 88 s (DRC 55 s) and the row checks of ``signoff/ossiq_crossings.toml`` 51 s. Earlier runs on clean clones took 731 s (commit 5663b10), 666 s (174718e) and 585 s (c158c05), before the model, the controller's benches and their faults were added. The next run, on commit fddd71a, which moves the system and model benches' shared reading code into one module and changes no figure, took 945 s of wall time with the same verdicts and figures. The run of commit c489ef8, which also shares the benches' ngspice runner, took 1015 s, again with the same verdicts and figures.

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
     - 13.4, 13.2, 13.6, 11.6
     - 14.2, 14.3, 14.6, 12.5
   * - offset
     - tt, ss_hot, ss_cold, ff_cold
     - 10 each
     - 16.4, 15.9, 16.0, 13.3
     - 16.9, 17.2, 16.7, 13.8
   * - noise
     - ss_hot
     - 1
     - 8.9
     - 8.9
   * - im3
     - ss_hot, ss_cold
     - 1 each
     - 48.5, 46.8
     - 48.5, 46.8
   * - power
     - tt
     - 1
     - 10.7
     - 10.7
   * - loops
     - tt, ss_hot, ss_cold, ff_cold
     - 1 each
     - 35.4, 37.7, 38.0, 35.2
     - 35.4, 37.7, 38.0, 35.2
   * - startup
     - tt, ss_hot, ss_cold, ff_cold
     - 1 each
     - 22.5, 22.9, 19.9, 25.6
     - 22.5, 22.9, 19.9, 25.6
   * - system
     - tt, ss_hot, ss_cold, ff_cold
     - 1 each
     - 57.4, 51.6, 112.2, 108.0
     - 57.4, 51.6, 112.2, 108.0
   * - model
     - tt, ss_hot, ss_cold, ff_cold
     - 4 each
     - 8.9, 9.6, 10.5, 8.7
     - 9.0, 9.8, 10.7, 9.0
   * - ctrl_bench, ctrl_reset
     - no corner
     - 1 each
     - 1.7, 0.3
     - 1.7, 0.3
   * - flow
     - no corner
     - 1
     - 65.4
     - 65.4

These runs add up to 34.7 minutes. The planted faults rerun their rows: the stage 1 cross-coupling fault reruns irr at the four corners with ten samples each, 40 response runs or about 9 CPU minutes, the bias start-up fault the startup bench at the four corners, about 1.5 minutes, and the logic fault the controller's bench. ``signoff/ossiq_crossings.toml`` runs response (10 to 11 s) and loops (37 to 46 s) at four crossings, 3.4 minutes in all, and ``signoff/ossiq_caparray.toml`` about 1.5 minutes, most of it DRC on one thread. A whole sign-off of the three configurations is therefore about 50 CPU minutes, about 25 minutes of wall time on a 2-core machine.

The bias_loop bench came after that run. Its row runs it 24 times in ``signoff/ossiq.toml`` (four corners, three supplies, two temperatures) and four times in ``signoff/ossiq_crossings.toml``, at about 1.6 s of CPU a run, of which ngspice takes about 1.2 s. The 36 runs of ``signoff sim signoff/ossiq.toml bias_loop --corner tt,ss_hot,ss_cold,ff_cold --samples 0 --at vdd=1.62,1.8,1.98 --at temp=-40,27,85 -j 1`` on commit 70d0708 took 58 s of user and system time.

Every bench stays under 60 s a run at tt, the system bench closest with 57 s. The system bench takes about 110 s at ss_cold and ff_cold, for the reasons given below, and the flow, which has no corner, 65 s. The response runs of ff_cold sample 7, which took 100 s when every operating point of its code search fell back to gmin stepping, now take 12 s (Design failures, Operating points at ff_cold and at the test taps).

The code search halves the code range and visits four or five codes in place of sixteen, which took a response run at tt from about 38 s to 12 s. The im3 transient settles for 4 µs in place of 10 µs, which gave the same -56.21 dBc at ss_cold and cut a run from 64 s to 44 s of CPU (``signoff sim``, no mismatch sample). An earlier change ran the system transient for 22 periods of the tone in place of 30 and seeded the top level with the core's guesses, which took that transient from 213 s to 90 s at tt.

System bench
------------

The system bench runs two decks. The core deck finds the code on ossiq_core and checks the input short and the 14 test taps. The top deck loads the complement and then the tuned word through the serial port of ossiq_top and measures the image rejection in transient. The times below are the user and system time of ``signoff sim signoff/ossiq.toml system --corner CORNER``, read with the shell's ``time`` because signoff sim does not print it. Other jobs shared the 8-core machine (load average 3 to 5), and the same top deck took between 26 s and 43 s within half an hour, so only runs made one after the other compare closely.

.. list-table:: CPU time of one system run, no mismatch sample
   :header-rows: 1

   * - Corner
     - Commit
     - CPU (s)
     - irr_db
   * - tt
     - d7dde58
     - 104.1
     - 31.67
   * - tt
     - e2a652b
     - 46.1
     - 31.69
   * - ss_cold
     - 2e80db6
     - 100.5
     - 31.91
   * - ff_cold
     - 2e80db6
     - 126.2
     - 31.39

The two tt runs were made one after the other. ss_cold and ff_cold were run once each, on commit 2e80db6, which lacks the change of the input short below. In the CI run of c158c05 they took 178 s and 199 s. At tt the code, the short, the tap figures and the bits are the same before and after, the gains moved by 0.001 dB, and irr moved as the windows below explain.

.. list-table:: Where the time goes at tt, commit e2a652b (ngspice ``rusage``)
   :header-rows: 1

   * - Part
     - CPU (s)
   * - core deck, load
     - 2.0
   * - code search, common-mode check and short off
     - 3.6
   * - taps 1 to 12, one AC sweep each
     - 7.4
   * - taps 13 and 14 and select 15, one operating point each
     - 1.6
   * - short on, after alterparam and reset
     - 1.1
   * - top deck, load
     - 2.9
   * - top-level operating point
     - 1.7
   * - transient to the end of the tuned word's load (0.57 µs)
     - 10.1
   * - transient of the tones (0.57 to 5.6 µs)
     - 12.2

The rest, about 3 s, is signoff's own work and the Python of the bench. The serial load costs as much as the tones because each clock edge breaks the time step down to 0.1 ns, about 26 time points a clock period, and each point takes about five Newton iterations.

These changes cut the run from 104 s to 46 s at tt:

- Each AC sweep of the tap checks keeps its operating point (``option keepopinfo``), so the DC readings of taps 1 to 12 need no operating point of their own, and select 0 is read from the short-off sweep. The tap checks need 15 analyses in place of 28. A DC sweep through selects 12 to 15 took more Newton iterations than separate operating points (135 against 100) and was not kept.
- Both decks use the KLU solver, which loads and factors these matrices in about 60% of the time that Sparse 1.3 takes, with the same figures.
- The tuned word is shifted in while the latch still holds the complement, and is loaded 20 ns after the complement has been read, at 550 ns in place of 750 ns. The complement is therefore read with the tuned word already in the shift register, so a latch that does not hold now fails the bench.
- The wanted window opens 1.45 µs after the tuned word's load and the image window five periods after the flip, each two cycles long, and the transient ends at 5.6 µs in place of 8.8 µs. Against windows opened about ten periods after the load and after the flip (a 10.4 µs run), irr moved by 0.005 dB on I and 0.003 dB on Q. The old windows read 0.012 dB over the settled value on I and 0.010 dB under it on Q, which is why irr_db went from 31.67 to 31.69 dB.
- The input short is turned on last, with ``alterparam shorted=1`` and ``reset``, so that its guesses follow its state as in the offset bench. Its operating point at ss_cold then converges directly in 27 iterations against 2608 with gmin stepping (3.7 s to 1.6 s of the core deck), and the reset costs 0.7 s at tt.

A step of 6 ns in place of 4 ns would take 5 s more off the top deck, but it moved irr by 0.006 dB and the gains by 0.004 dB, so the step stays at 4 ns.

Scratch copies of the netlist with faults still fail the bench's checks: taps 1 and 2 swapped give two tap errors, an I input short of 20 fingers in place of 2000 gives 10.4 dB against the 20 dB needed, and a controller whose load latches ignore sload gives 13 wrong pins on the complement word (core deck or top deck at tt).

Two costs remain away from tt. At ss_cold the operating points at selects 7, 8, 12, 14 and 15 need gmin stepping from the guesses for select 0, about 24 s of the core deck. Guesses for each select would need a reset at each select, about 0.9 s each at tt. At ff_cold the top deck takes about 93 s, 70 s of it in the serial load, because the controller's cells need about 13 Newton iterations a time point there against 5 at tt (a deck of the controller alone shows the same), and the top-level operating point needs gmin stepping (12 s).
