Run time
========

The clean-clone run of ``.ci/run`` on commit 7cf17d7 (2026-12-23, an 8-core machine with nothing else running, every ngspice run on one thread) took 1970 s of wall time and 161.3 CPU minutes, user and system time of ``.ci/run`` and every process that it waited for (``/usr/bin/time -v``), and ended with SIGNOFF PASS on all four configurations. That total includes the build, the tests and the apt and pip steps.

The CPU time of one run of each bench was measured on the netlists of commit 7cf17d7, three or four benches at a time on the otherwise idle machine, each as ``signoff sim CONFIG BENCH --corner C --samples 0`` (one supply and temperature for the swept benches). A run's time is taken from its folder, from the deck's creation to its last output, which leaves out the extraction of the drawn array and the two opamp cells that each ``signoff sim`` makes first. That extraction takes about 26 s of CPU, and a sign-off run makes it once for each configuration and each fault that simulates. The response, offset, start-up, IM3 and power decks use KLU since commit 7cf17d7. On the same netlists and under the same load, KLU took the response deck from 34.9 to 21.1 s, the offset deck from 38.4 to 24.5 s, the start-up deck from 74.7 to 53.1 s, the IM3 deck from 155.9 to 124.9 s and the power deck from 37.0 to 22.1 s, with the same figures to the printed digits (the start-up time moved from 0.071253 to 0.071291 µs).

The clean-clone run of ``.ci/run`` on commit a4c9b74 (2026-12-23, the same machine, ``signoff run -j 4``), the first with power-down, the tuning replica and the tuning loop in the controller, took 3864 s of wall time and 197.0 CPU minutes (11553 s user and 267 s system, ``/usr/bin/time -v``), exited 0 and ended with SIGNOFF PASS on ``signoff/ossiq.toml``, ``signoff/ossiq_caparray.toml`` and ``signoff/ossiq_opamp.toml`` and SIGNOFF OPEN on ``signoff/ossiq_crossings.toml`` (the tuning loop's code at one crossing, ``signoff/pending``). The tests took 579 s of wall time, 548 s of it the controller's gate-level test, so the sign-off itself was about 185 CPU minutes, over the 150 allowed (``signoff/pending``, cpu_budget).

The controller's netlist grew from 26 cells to 356 (4335 kit transistors), and every deck that holds ``ossiq_top`` pays for it. One run of each new or grown bench, measured with ``/usr/bin/time`` of ``signoff sim signoff/ossiq.toml BENCH --corner tt`` on commit a4c9b74 or its parents (extraction of the drawn cells included, one or two runs at a time):

.. list-table:: new and grown benches
   :header-rows: 1

   * - Bench
     - CPU a run (s)
     - Runs in a whole sign-off
   * - system, tt
     - 638, against about 100 before the tuning loop
     - 4
   * - standby, tt
     - about 175, most of it the operating point with ``pd`` high, which needs gmin stepping
     - 5
   * - tuning
     - about 77 (core search 13 s, four replica transients 35 s, extraction 26 s)
     - 8, four in each of two configurations
   * - flow
     - 358, against 63 before
     - 1

Runs at a time
--------------

The CPU time of a run depends on how many runs share the machine. The response deck of ``signoff sim signoff/ossiq.toml response --corner tt --samples 0`` (commit 5c49160), run again by hand from its folder with the kit's ``set ngbehavior=hsa`` and one OpenMP thread as signoff runs it, took these user and system times on the 8-core machine:

.. list-table:: one response deck at tt, several copies at once
   :header-rows: 1

   * - Copies at once
     - CPU a copy (s)
   * - 1
     - 10.3
   * - 2
     - 12.3 and 12.4
   * - 4
     - 13.2 to 16.6
   * - 8
     - 17.4 to 20.2

Eight runs at a time, the default of ``signoff run`` on this machine, therefore cost close to twice the CPU of one run alone. Since commit f53d5bd the Makefile's test target runs each configuration with ``signoff run -j 4`` (or fewer on a smaller machine), which takes about a quarter off the CPU of each run at the price of a longer wall time. The counts below were taken before that change, three or four benches at a time.

The model bench's probe deck uses KLU since commit 5c49160. At tt it gave the same code, the same image rejection of the model (29.55 dB worst of four samples) and a model error of 0.04 to 0.11 dB over the four samples.

.. list-table:: one run of each bench, commit 7cf17d7
   :header-rows: 1

   * - Bench
     - Corner
     - Time a run (s)
     - Runs in a whole sign-off
   * - response
     - tt
     - 21.1
     - 44, and 40 for the stage 1 cross-coupling fault, and 4 at the crossings
   * - offset
     - tt
     - 24.5
     - 40
   * - noise
     - ss_hot
     - 25.1
     - 1
   * - im3
     - ss_hot
     - 124.9
     - 2
   * - power
     - tt
     - 22.1
     - 1
   * - loops
     - tt, 85 C, 1.8 V
     - 70.5
     - 18
   * - loops (crossings)
     - ss_cold_low_rc, 85 C, 1.98 V
     - 78.3
     - 24
   * - startup
     - tt
     - 53.1
     - 4, and 4 for the bias start-up fault
   * - system
     - tt
     - 158.8
     - 4
   * - model
     - tt
     - 18.5
     - 16, and 16 for the model's own row under the stage 1 fault
   * - bias_loop
     - tt, 85 C, 1.8 V
     - 1.4
     - 18, and 24 at the crossings
   * - amp (``signoff/ossiq_opamp.toml``)
     - tt, 85 C, 1.8 V
     - 3.5
     - 18
   * - flow
     - no corner
     - about 160
     - 1

Counted as runs times these times, with the system bench taken at 250 s a run at the other corners (its runs in the sign-off of 6020037, eight decks at a time, took 243 to 349 s), the rows of ``signoff/ossiq.toml`` come to about 85 CPU minutes, its faults to about 24, ``signoff/ossiq_crossings.toml`` to about 34, ``signoff/ossiq_caparray.toml`` to about 3 and ``signoff/ossiq_opamp.toml`` to about 3 (``/usr/bin/time`` of its whole run, DRC, LVS and the fault's rebuild included), about 149 CPU minutes. The clean-clone run measured 161.3 CPU minutes for the whole of ``.ci/run``, of which the build and the tests take about 5 (the tests 168 s of wall time on one process), so the sign-off itself is about 156 CPU minutes, over the 150 allowed (``signoff/pending``, cpu_budget). The model bench's deck with KLU took 33.9 s of CPU in place of 47.1 s at ss_cold with the same figures (``signoff sim signoff/ossiq.toml model --corner ss_cold --samples 0``, extraction included), about 7 CPU minutes over its 32 runs, and went in with commit 5c49160.

The extracted opamps made the decks 10 to 20% slower than the schematic ones under the same load (offset 28.1 against 32.9 s, IM3 142.5 against 160.9 s, system 283 against 322 s, three to nine runs at a time), and each configuration's extraction grew from about 11 s to about 26 s. Magic's extraction as written, with one instance per finger, made a response run about five times slower (Design failures, Every run slowed by the extracted opamps). Lumping the coupling capacitances under 1 fF of the extracted cells to vss was tried and not kept: it left the offset deck as it was (55.7 against 52.4 s with extraction) and took the system bench from 322 to 277 s.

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
