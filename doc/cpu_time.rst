Run time
========

Two sets of figures are kept. The clean-clone run of ``.ci/run`` on commit 52db48e (2026-12-23, an 8-core machine, every ngspice run on one thread) took 3805 s of wall time and ended with SIGNOFF PASS on all three configurations. Other simulations shared the machine during most of it (load average 7 to 11), so its times are not CPU times: the tests took 206 s, the rows of ``signoff/ossiq.toml`` 2102 s, its four faults 1126 s, ``signoff/ossiq_caparray.toml`` about 3 minutes and ``signoff/ossiq_crossings.toml`` 213 s. The run of commit 6290ae6, which changes comments, the name of the switch's leg-length parameter, the controller's entry and a helper import, had the machine to itself and took 2148 s of wall time: the tests 154 s, the rows of ``signoff/ossiq.toml`` 839 s, its faults 685 s and the rows of ``signoff/ossiq_crossings.toml`` 286 s, with the same verdicts and the same figures in every row.

The CPU time of one run of each bench was therefore measured again on the same commit's netlists with the machine otherwise idle, four benches at a time, each as ``signoff sim CONFIG BENCH --corner C --samples 0`` (one supply and temperature for the swept benches). A run's time is taken from its folder, from the deck's creation to its last output, which leaves out the extraction of the drawn array that each ``signoff sim`` makes first (about 11 s of CPU, ``signoff extract``) and that a sign-off run makes once. The same response deck took 25.1 s of user time under plain ngspice, and so did the deck of the design before this commit's compensation and strings, so the netlist changes did not slow it. On this machine the decks ran 1.4 to 2 times longer than the figures recorded for commit e105f28.

.. list-table:: one run of each bench, commit 52db48e
   :header-rows: 1

   * - Bench
     - Corner
     - Time a run (s)
     - Runs in a whole sign-off
   * - response
     - tt
     - 24.6
     - 44, and 40 for the stage 1 cross-coupling fault, and 4 at the crossings
   * - offset
     - tt
     - 23.8
     - 40
   * - noise
     - ss_hot
     - 16.6
     - 1
   * - im3
     - ss_hot
     - 128.5
     - 2
   * - power
     - tt
     - 30.3
     - 1
   * - loops
     - tt, 85 C, 1.8 V
     - 66.4
     - 18
   * - loops (crossings)
     - ss_cold_low_rc, 85 C, 1.98 V
     - 58.0
     - 24
   * - startup
     - tt
     - 74.4
     - 4, and 4 for the bias start-up fault
   * - system
     - tt
     - 141.2
     - 4
   * - model
     - tt
     - 21.9
     - 16, and 16 for the model's own row under the stage 1 fault
   * - bias_loop
     - tt, 85 C, 1.8 V
     - 1.0
     - 18, and 24 at the crossings
   * - flow
     - no corner
     - 65 to 186
     - 1

Counted as runs times these times, with the system bench taken at 175 s a run at the other corners (its runs at ss_cold and ff_cold took about twice as long as at tt in every earlier record), the rows of ``signoff/ossiq.toml`` come to about 84 CPU minutes, its faults to about 27, ``signoff/ossiq_crossings.toml`` to about 25 and ``signoff/ossiq_caparray.toml`` to about 3, DRC on one thread most of it. The whole sign-off is therefore about 140 CPU minutes, under the 150 allowed, and about 75 minutes of wall time on a 2-core machine. The largest additions of this commit are the swept margin rows, 18 loops runs at the locked corners in place of 4 and 24 at the crossings in place of 4, about 37 CPU minutes, and the model's own row under the planted circuit fault, about 6.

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
