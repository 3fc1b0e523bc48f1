Tuning replica
==============

``ossiq_replica`` (``spice/ossiq_replica.spice``) gives the controller a clock whose period follows the filter's RC product, so that the tuning loop can choose the bank code from a count of the radio's 16 MHz reference. It is built from the filter's own unit resistor (res_high_po, 2.85 by 4.83 µm, the cross-coupling unit that sets the centre) and the banks' MIM unit (18.315 µm square), and its capacitance is switched by a trial code from the controller. It is not yet wired into ``ossiq_top``.

Circuit
-------

The replica is a charge-balance oscillator. An integrator holds its input vg at vx, 1/8 of the supply. A pmos mirror feeds vg with the current of vr (the same tap, 1/8 of the supply) across r, 103 units in series. Once a period the bank, reset to vss, is switched onto vg and takes the charge C·vx from it. The period is therefore

    T = C·vx·r / vr = r·C(trial)

because vx and vr come from one tap. The supply cancels in the ratio, and the comparator and the pulse logic only decide when a packet is taken. The integrator keeps integrating while they decide, so their delay shifts every edge alike and leaves the period alone.

The bank is 14 fixed units, a series pair of two units and groups of 1, 2, 4 and 8 units, so its capacitance is (14.5 + code) units. The filter's capacitance is (15 + code) units, and the half unit puts the loop's threshold half a step between two codes. Each group has one nmos switch of the bank's size, 4/0.15 µm a unit, and an off group is held at vss by a weak nmos as in the bank. The pmos of the bank's switch is left out because the bank's node never leaves the lowest 1/8 of the supply.

A trip of the comparator (an inverter on the integrator's output) starts a reset pulse of about 40 ns, with break-before-make between the dump and reset switches, followed by a hold-off of about 400 ns, so a trip takes exactly one packet. rclk is the comparator's output stretched by about 170 ns, so that the controller's 16 MHz synchroniser cannot miss it.

.. list-table:: ports
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - ``ren``
     - input
     - high runs the replica, low stops it with every bias branch off
   * - ``trial0`` to ``trial3``, ``trialb0`` to ``trialb3``
     - input
     - trial code from the controller and its complement
   * - ``rclk``
     - output
     - full-swing clock, one period per packet, low while ``ren`` is low
   * - ``vdd``, ``vss``
     - supply
     -

With ren low the divider, the bias and both amplifiers are off, the integrator's nodes and the bank are held at vss and rclk is held low. A quick deck of the replica alone (not a bench of the sign-off) drew 0.3 nA with ren low at ff, 85 °C, 1.98 V. The same deck at tt and code 6 gave periods of 1019.3, 1016.6 and 1014.6 ns at 1.62, 1.8 and 1.98 V, 0.47% over the whole supply range.

The replica holds 47 MIM units (the 31 of the bank, 12 of the integrating capacitor, two reference decoupling units and the Miller and stretch capacitors), 103 units of 2.85 by 4.83 µm and 28 long units of 0.69 by 392 µm for the divider, the bias and the two delays. At the array's pitch of 21.5 µm a MIM unit, the estimate is about 0.05 mm², about half of it the long units. It is not drawn.

Controller rule and TARGET
--------------------------

After ren rises or the trial code changes the controller discards two periods and then counts whole refclk cycles (62.5 ns) over 16 replica periods. Successive approximation from the MSB keeps a trial bit when the count is at most TARGET, so the loop's code is the largest code whose count is at most TARGET.

TARGET is 259. It was chosen at tt from the transistor-level periods below. The filter's centre passes 2.5 MHz at code 5.42 (centres 2.5475 MHz at code 5 and 2.4352 MHz at code 6), and the replica's period at code 5.92, interpolated between 967.2 and 1016.8 ns, is 1012.9 ns, which gives a count of 259.3. Away from tt, 1.8 V, 27 C the loop can take the code next to the closest-centre one: at 1.98 V code 6 counts 259 from the quick deck's 1014.6 ns, and the loop keeps it where the closest centre is code 5 (Ossiq datasheet, Automatic tuning).

.. list-table:: replica at tt, TUNING_SWEEP=1 signoff sim signoff/ossiq.toml tuning --corner tt (schematic replica)
   :header-rows: 1

   * - Code
     - Period (ns)
     - Count
   * - 0
     - 719.218
     - 184
   * - 1
     - 768.952
     - 196
   * - 2
     - 818.276
     - 209
   * - 3
     - 867.347
     - 222
   * - 4
     - 917.623
     - 234
   * - 5
     - 967.195
     - 247
   * - 6
     - 1016.756
     - 260
   * - 7
     - 1066.238
     - 272
   * - 8
     - 1115.686
     - 285
   * - 9
     - 1165.255
     - 298
   * - 10
     - 1215.164
     - 311
   * - 11
     - 1265.008
     - 323
   * - 12
     - 1314.494
     - 336
   * - 13
     - 1364.092
     - 349
   * - 14
     - 1413.495
     - 361
   * - 15
     - 1463.235
     - 374

The same run gave a supply current of 47.2 to 49.0 µA while running and a start-up of 2.0 to 3.5 µs from ren.

Tuning bench
------------

The command bench ``tuning`` (``tools/tuning_bench.py``) runs at every corner. It finds the closest-centre code on ossiq_core with the response bench's search, then the centres of that code's neighbours that the search did not visit. It then runs the controller's search on the replica at transistor level, one transient per visited trial code, and reads each period as the mean of the last six periods from rclk's crossings. The count is floor(16·T / 62.5 ns). Where the two centres nearest 2.5 MHz lie within 0.5% of 2.5 MHz of the same distance from it, code_error is 0 for either code. That rule does not look at the edges: at ss_cold the loop's code 1 passes it, and the lower edge at code 1 misses its limit (Ossiq datasheet, Tuning).

.. list-table:: figures
   :header-rows: 1

   * - Figure
     - Meaning
   * - ``code_error``
     - the loop's code less the closest-centre code, 0 for either code of a tie
   * - ``lock_us``
     - the replica's start-up from ren in the first trial's transient, plus 18 periods of each of the four trials and three refclk cycles of synchroniser
   * - ``replica_ua``
     - the largest mean supply current of the four trials, from 2 µs after ren to the end
   * - ``loop_code``, ``centre_code``
     - the two codes

The rows ``tuning_code`` (code_error between 0 and 0) and ``tuning_lock`` (at most 100 µs) hold at the four locked corners and at the four crossings. The transient after a change of trial code is not simulated. Each trial starts from ren, and the two discarded periods are assumed to cover the change.

Results
-------

From ``signoff sim signoff/ossiq.toml tuning --corner C`` and ``signoff sim signoff/ossiq_crossings.toml tuning --corner C``, with the drawn array and opamps in the filter and the schematic replica.

.. list-table:: tuning bench, every corner and crossing
   :header-rows: 1

   * - Corner
     - Loop code
     - Closest-centre code
     - code_error
     - lock_us (µs)
     - replica_ua (µA)
     - Note
   * - tt
     - 5
     - 5
     - 0
     - 74.59
     - 48.28
     - 
   * - ss_hot
     - 1
     - 1
     - 0
     - 88.66
     - 37.24
     - 
   * - ss_cold
     - 1
     - 2
     - 0
     - 85.29
     - 31.5
     - tie rule, 2.5908 and 2.4191 MHz; lower edge off its limit at code 1
   * - ff_cold
     - 13
     - 13
     - 0
     - 71.14
     - 62.17
     - 
   * - ss_cold_nominal_rc
     - 6
     - 6
     - 0
     - 76.27
     - 36.09
     - crossing
   * - ss_cold_low_rc
     - 13
     - 12
     - 1
     - 72.17
     - 42.59
     - crossing, missed
   * - ff_hot_low_vdd
     - 5
     - 5
     - 0
     - 77.09
     - 41.78
     - crossing
   * - ff_hot_high_rc
     - 1
     - 1
     - 0
     - 88.73
     - 56.62
     - crossing

At ss_cold_low_rc (ss, -40 °C, 1.62 V, resistors and capacitors low) the loop takes code 13 where the closest centre is code 12 (2.5327 MHz, against 2.4346 MHz at code 13). There the replica runs 1.4% faster than the filter against tt (999.1 ns at half a code above the filter's code 12.33), while it runs 0.5 to 1.0% slower at ss_hot, ss_cold and ff_cold, measured as its period at half a code above the filter's fractional code (1022.5 ns at ss_hot, 1022.7 ns at ss_cold and 1018.5 ns at ff_cold against 1012.9 ns). Half a code is about 2.4% of the period, so a corner whose filter lies within about 1% of the middle between two codes can still be tuned one code off. ss_cold and ss_cold_low_rc share their transistors, supply and temperature and differ only in the passives, and the replica's error moves by 2.4% between them. The replica's period is r·C of its own units to first order, so the likeliest cause is the opamps' share of the filter's capacitance, which follows the opamps' unity-gain frequency and the tuned code and which the replica does not see. The integrator's lag, about 2 mV of its 225 mV at tt, adds a smaller part that grows where its pair's transconductance falls. Neither has been measured apart yet. The row stands in the pending list. A fix would give the replica the filter's opamp term, for example by building its integrator like the filter's with a Miller bank switched by the trial code, and a first step is to read the filter's extra capacitance at each corner from the model bench's fitted rates.

One run of the bench takes about 77 CPU seconds of ``signoff sim``, of which about 26 s are the extraction that every ``signoff sim`` makes first. The decks take about 48 s (the core deck 13 s, the four replica transients 35 s), over the aim of 40 s.
