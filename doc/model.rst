Filter model
============

The real-number model ``ossiq_filter`` (``model/ossiq_filter.sv``) describes the filter as six integrators: stage 1, int1 and int2 of the biquad, each on the I and the Q path. Every integrator's output changes at a rate set by the nodes that feed it, and each of these rates is the conductance of one resistor string over the integrating capacitance, in rad/s. The model holds one signed rate for each string of each path and one for the damping of int2, which has no string and stands for the amplifiers' own loss, 20 in all. It takes them from a parameter file written by the model bench, which measures them in the transistor netlist at the tuned code of the same run and mismatch sample. The states advance by fourth-order Runge-Kutta in steps of 1 ns, with the inputs held over a step. The model has only the differential signals. It carries no common mode, offset, noise or distortion.

.. list-table:: Ports
   :header-rows: 1

   * - Port
     - Type
     - Description
   * - in_i, in_q
     - input real
     - differential input voltage of each path (V)
   * - code[3:0]
     - input logic
     - capacitor bank code
   * - short
     - input logic
     - inputs shorted, so the model sees 0 V on both paths
   * - out_i, out_q
     - output real
     - differential output voltage of each path (V), the int2 states

The parameter ``STEP_NS`` (default 1.0) sets the step. While ``code`` or ``short`` holds an unknown bit, the states are frozen, because an unknown code would scale every rate to infinity and leave the states at nan for good.

Equations
---------

With s1, b1 and b2 the stage 1, int1 and int2 outputs, u the input and k the code scale, the I path reads as below. The Q path has the same form with i and q exchanged.

::

   d s1_i/dt = k (s1_in_i u_i + s1_damp_i s1_i + s1_cross_i s1_q)
   d b1_i/dt = k (b1_in_i s1_i + b1_damp_i b1_i + b1_back_i b2_i + b1_cross_i b1_q)
   d b2_i/dt = k (b2_in_i b1_i + b2_damp_i b2_i + b2_cross_i b2_q)
   k = (15 + code_measured) / (15 + code)

Every integrating capacitor is 15 fixed units plus the code's units, so k moves every rate with the capacitance. It leaves out the amplifiers' Miller banks and the bank switches, whose share moves with the code as well. The cross rates carry opposite signs on the two paths, which places the poles at positive frequency, and their size sets the shift to 2.5 MHz.

Parameters
----------

The file given by ``+model_params=FILE`` holds one name and one value a line, with ``code_measured`` and every rate exactly once. A missing, repeated, unknown or unreadable entry, or a file that cannot be opened, stops the simulation with ``$fatal``. Without the plusarg the model takes the plan's values at code 6. The table gives the plan's rates and those fitted at tt (code 5, no mismatch sample), each divided by 2π.

.. list-table:: Rates (MHz, rate over 2π)
   :header-rows: 1

   * - Rate
     - Plan, I and Q
     - Fitted at tt, I
     - Fitted at tt, Q
   * - s1_in
     - -3.0
     - -3.174
     - -3.174
   * - s1_damp
     - -1.5
     - -1.610
     - -1.610
   * - s1_cross
     - -2.5 (I), +2.5 (Q)
     - -2.599
     - +2.599
   * - b1_in
     - -1.5
     - -1.526
     - -1.525
   * - b1_damp
     - -1.5
     - -1.555
     - -1.556
   * - b1_back
     - +1.5
     - +1.533
     - +1.525
   * - b1_cross
     - -2.5 (I), +2.5 (Q)
     - -2.501
     - +2.495
   * - b2_in
     - -1.5
     - -1.563
     - -1.579
   * - b2_damp
     - 0
     - -0.021
     - -0.023
   * - b2_cross
     - -2.5 (I), +2.5 (Q)
     - -2.551
     - +2.554

On the plan's values the model gives 31.38 dB image rejection and 6.02 dB gain at +2.5 MHz, against 31.4 dB and 6.02 dB for the ideal filter.

Parameter extraction
--------------------

The bench ``model`` (``tools/model_bench.py``) is a command bench on the analog cells. It writes one ngspice deck on ossiq_core with the signoff header and netlist, so the extracted array and the run's mismatch sample are those of the other benches. The deck finds the tuned code with the code search of the response bench, prints the worst amplifier common-mode error, and then runs two ``ac lin 37 0.9meg 4.5meg`` sweeps (0.1 MHz steps, 2.5 MHz exactly on a point). The first drives the I inputs alone, the second the Q inputs alone with the phase of the wanted tone. Each sweep writes the differential inputs at the pins, the stage 1 outputs, the int1 outputs and the filter outputs.

For each integrator the rates come from a least-squares fit of jω·x to the sum of the rates times the nodes that feed it, over 0.9 to 4.5 MHz, with the real and imaginary parts of both drives stacked. The residual of a fit is the norm of its misfit over the norm of jω·x. A residual over 2% voids the run, because the integrators then do not follow the model's equations. The fitted rates go to ``model_params.txt`` in the run folder.

The transistors' image rejection is the response bench's definition, taken from the same two sweeps at 2.5 MHz. By superposition the wanted output is the sum of the I-driven and Q-driven outputs, and the image output their difference. The worse of the I and Q outputs is taken. The model's image rejection comes from Icarus (``model/ossiq_tone_tb.sv``), with quadrature tones at +2.5 MHz and then -2.5 MHz, each read over ten whole cycles after 6 µs of settling, again the worse output. The bench also solves the fitted equations in the frequency domain and voids the run if the two model figures differ by more than 0.1 dB.

.. list-table:: Printed figures
   :header-rows: 1

   * - Figure
     - Meaning
   * - code
     - tuned code of the run
   * - cm_err_mv
     - worst amplifier output common-mode error at the tuned code (mV)
   * - irr_transistor_db
     - transistors' image rejection, worse output (dB)
   * - irr_model_db
     - model's image rejection in Icarus, worse output, the row ``model_irr`` (dB)
   * - irr_fit_db
     - the fitted equations solved in the frequency domain (dB)
   * - irr_err_db
     - absolute difference of irr_model_db and irr_transistor_db, the row ``model`` (dB)
   * - fit_residual_pct
     - worst residual of the six fits (%)

The run fails with a non-zero exit and prints no irr_err_db when ngspice reports an error, the code search or a measure finds nothing, a data file is missing or garbled, a residual exceeds 2%, Icarus fails to build or run the model, or the parameter file is refused.

Results
-------

The nominal figures come from ``signoff sim signoff/ossiq.toml model --corner C --samples 0`` on commit c1a0cd0, on the drawn array. CPU time is user and system time of the whole command.

.. list-table:: Bench model, no mismatch sample
   :header-rows: 1

   * - Corner
     - Code
     - Transistors (dB)
     - Model (dB)
     - Difference (dB)
     - Fit residual (%)
     - CPU (s)
   * - tt
     - 5
     - 30.49
     - 30.30
     - 0.18
     - 0.40
     - 17.0
   * - ss_hot
     - 1
     - 31.29
     - 31.19
     - 0.10
     - 0.25
     - 15.0
   * - ss_cold
     - 1
     - 30.59
     - 30.49
     - 0.11
     - 0.34
     - 17.0
   * - ff_cold
     - 13
     - 30.83
     - 30.71
     - 0.12
     - 0.54
     - 21.7

The row ``model`` was run with its four samples at every corner as part of the clean run of the fault check below (commit 2abcfd4). It passed with differences of 0.03 to 0.26 dB, the largest at tt sample 2. Each run took 8 to 14 s of wall time with two runs side by side. ``signoff sim signoff/ossiq.toml model --corner ff_cold --samples 4`` on commit c20ad61 gave the same ff_cold figures and took 53.8 s of CPU for the four runs.

.. list-table:: Row model, samples 1 to 4
   :header-rows: 1

   * - Corner
     - Code
     - Transistors (dB)
     - Model (dB)
     - Difference (dB)
     - Fit residual (%)
   * - tt
     - 5
     - 30.25, 30.29, 30.37, 30.05
     - 30.00, 30.03, 30.18, 29.94
     - 0.25, 0.26, 0.19, 0.11
     - 0.45 to 0.56
   * - ss_hot
     - 1
     - 30.97, 31.09, 31.10, 30.87
     - 30.79, 30.89, 31.07, 30.82
     - 0.19, 0.20, 0.03, 0.05
     - 0.19 to 0.29
   * - ss_cold
     - 1
     - 30.33, 30.27, 30.36, 30.18
     - 30.12, 30.06, 30.30, 30.10
     - 0.21, 0.20, 0.06, 0.08
     - 0.27 to 0.34
   * - ff_cold
     - 13
     - 30.57, 30.65, 30.61, 30.38
     - 30.38, 30.45, 30.53, 30.29
     - 0.18, 0.19, 0.09, 0.09
     - 0.61 to 0.80

The transistors' figure at tt equals the response bench's irr_db (30.488 dB from ``signoff sim signoff/ossiq.toml response --corner tt --samples 0``). The model reads 0.03 to 0.26 dB low in every run. Its gain at +2.5 MHz is 5.73 dB at tt, taken from the pins, where the response bench gives 5.62 dB from the sources through 50 Ω.

Planted fault
-------------

``tests/faults/stage1_cross_short.patch`` leaves both cross-coupling strings of the stage 1 I path one unit short (five units in place of six), so the shift that the Q output gives the I integrator is 20% too large. It is listed as a ``[[fault]]`` with ``fails = "spec:irr"``. The model follows the fault, so the row ``model`` cannot catch it, but the model's own image rejection falls with the transistors'. The figures below come from the model bench on a patched copy, with no mismatch sample. On the same copy the response bench at tt gives irr_db 24.63 dB and a lower edge 12.8% off.

.. list-table:: Stage 1 I cross strings one unit short
   :header-rows: 1

   * - Corner
     - Code
     - Transistors (dB)
     - Model (dB)
     - Model without the fault (dB)
   * - tt
     - 6
     - 24.63
     - 24.64
     - 30.30
   * - ss_hot
     - 1
     - 24.66
     - 24.68
     - 31.19
   * - ss_cold
     - 2
     - 24.60
     - 24.61
     - 30.49
   * - ff_cold
     - 14
     - 24.60
     - 24.56
     - 30.71

The project's own row ``model_irr`` (``signoff/ossiq.toml``) holds irr_model_db to at least 28 dB in four samples at every locked corner, and a second ``[[fault]]`` entry, ``stage1_cross_short_model``, plants the same patch against it. The fault check then shows the model's own figure falling with a circuit fault. A model held at its nominal rates would leave the row met under the patch, and the fault entry would fail. ``signoff sim signoff/ossiq.toml model --corner tt`` (four samples, netlists of commit ef0be77, drawn array) met the row with 29.94 to 30.19 dB, and on a patched copy missed it in all four samples with 24.38 to 24.91 dB, while the row ``model`` still passed there with differences of 0.014 to 0.026 dB. The other corners of the row and its fault check were not run.

The fault check reruns the row irr at four corners with ten samples each. ``signoff run build/fault_check.toml --only faults -j 2``, on a copy of ``signoff/ossiq.toml`` that lists this fault alone, caught it on commit 2abcfd4. The row failed in all 40 runs, from 24.13 to 25.11 dB, worst at ss_cold sample 8. The faulted runs took 268 s of wall time on two cores, about 9 minutes of CPU, which CI adds to its run. The clean side of that check ran the whole ``spec`` check, because no earlier run had left its results.

Records outside CI
------------------

``make model-params`` runs the model bench at each of the four corners with no mismatch sample and keeps the parameters and logs in ``build/model/CORNER/``. It took about 80 s of CPU. The two records below start from those parameters.

Mismatch sweep
~~~~~~~~~~~~~~

``make model-sweep`` draws 1,000 sets of rates at each of the sixteen codes and each corner, and gives the image rejection at 2.5 MHz for each set. Every resistor string gets its own draw and every integrating capacitor one draw shared by all the rates into it.

A res_high_po unit of 2.85 by 4.82 µm has a 115 Ω contact head at 6.3%/√W and a 578 Ω body at 2.06%/√(W·L) in the kit's model. Added in quadrature these give 0.774% a unit. A string of N units has 0.774%/√N, and a differential rate is the mean of its two sides, so its sigma is 0.774%/√(2N). The kit gives the MIM unit 0.47%/√(area), 0.0255% for the 18.47 µm unit with its edge growth, so a bank of 15 plus code units on each side adds 0.0255%/√(2(15 + code)), which is negligible against the strings. Amplifier mismatch is not drawn.

Icarus takes 0.8 s for one pair of tones, so the 64,000 draws would take 14 CPU hours. The sweep therefore solves the model's equations for each draw in the frequency domain in Python, and reruns the worst draw of each code and corner in Icarus. The two agreed within 0.001 dB for all 64. The sweep took 48 s of CPU after the parameter runs.

.. list-table:: Image rejection at 2.5 MHz, parameters from tt (code 5), 1,000 draws a code, seed 1
   :header-rows: 1

   * - Code
     - Nominal (dB)
     - Mean (dB)
     - Sigma (dB)
     - Worst (dB)
     - Draws under 28 dB
   * - 0
     - 26.68
     - 26.57
     - 0.10
     - 26.07
     - 1000
   * - 1
     - 27.45
     - 27.35
     - 0.09
     - 27.00
     - 1000
   * - 2
     - 28.19
     - 28.08
     - 0.10
     - 27.69
     - 192
   * - 3
     - 28.91
     - 28.78
     - 0.11
     - 28.33
     - 0
   * - 4
     - 29.61
     - 29.45
     - 0.15
     - 28.85
     - 0
   * - 5
     - 30.30
     - 30.07
     - 0.20
     - 29.04
     - 0
   * - 6
     - 30.98
     - 30.71
     - 0.23
     - 29.76
     - 0
   * - 7
     - 31.64
     - 31.30
     - 0.27
     - 30.27
     - 0
   * - 8
     - 32.29
     - 31.89
     - 0.33
     - 30.27
     - 0
   * - 9
     - 32.93
     - 32.45
     - 0.39
     - 31.01
     - 0
   * - 10
     - 33.55
     - 33.00
     - 0.42
     - 31.22
     - 0
   * - 11
     - 34.13
     - 33.52
     - 0.44
     - 31.19
     - 0
   * - 12
     - 34.67
     - 34.03
     - 0.48
     - 32.34
     - 0
   * - 13
     - 35.11
     - 34.45
     - 0.48
     - 32.35
     - 0
   * - 14
     - 35.39
     - 34.75
     - 0.49
     - 32.92
     - 0
   * - 15
     - 35.49
     - 34.96
     - 0.45
     - 32.95
     - 0

At each corner's tuned code the worst of 1,000 draws lies 1.0 to 1.3 dB under the nominal figure.

.. list-table:: Tuned code at each corner, 1,000 draws
   :header-rows: 1

   * - Corner
     - Code
     - Nominal (dB)
     - Mean (dB)
     - Sigma (dB)
     - Worst (dB)
   * - tt
     - 5
     - 30.30
     - 30.07
     - 0.20
     - 29.04
   * - ss_hot
     - 1
     - 31.18
     - 30.88
     - 0.24
     - 29.88
   * - ss_cold
     - 1
     - 30.49
     - 30.24
     - 0.19
     - 29.45
   * - ff_cold
     - 13
     - 30.71
     - 30.43
     - 0.22
     - 29.58

No draw falls under the specification's 28 dB at a tuned code. Off the tuned code the figure at 2.5 MHz moves mostly with the centre. At tt it rises towards the higher codes, and codes 0 and 1 fail in every draw. At ff_cold codes 0 to 7 fail in every draw and code 8 in half of them. At ff_cold the four transistor samples above (30.38 to 30.65 dB against 30.83 dB nominal) fall 0.2 to 0.45 dB, within the model's spread of resistor mismatch alone.

Code search in the model
~~~~~~~~~~~~~~~~~~~~~~~~

``make model-search`` runs the tester's code search on the model at each corner. For every code, Icarus (``model/ossiq_impulse_tb.sv``) applies a one-step pulse to the I input and, once that response has died away, to the Q input. The quadrature response on the code search's grid (40 points a decade from 0.2 to 12 MHz) follows from the two pulse responses, and the centre is the mean of the edges 3 dB under the largest gain between 0.5 and 6 MHz, as in the code search. The code with the centre closest to 2.5 MHz is taken, the lower code on a tie. The search took 51 s of CPU after the parameter runs.

.. list-table:: Tuned code, transistors against the model (``make model-search``, commit 4bd5653)
   :header-rows: 1

   * - Corner
     - Transistors' code
     - Model's code
     - Model's centre at its code (MHz)
     - Transistors' centre at that code (MHz)
   * - tt
     - 5
     - 5
     - 2.554
     - 2.538
   * - ss_hot
     - 1
     - 1
     - 2.432
     - 2.440
   * - ss_cold
     - 1
     - 1
     - 2.556
     - 2.580
   * - ff_cold
     - 13
     - 13
     - 2.499
     - 2.474

The model picks the transistors' code at every corner. On the netlists before the margin redesign it picked code 6 at tt where the transistors picked code 5, because their centres at those codes lay 60 and 62 kHz from 2.5 MHz and the model was 0.2% off. With the current resistor strings the transistors' centres at codes 5 and 6 lie 38 and 73 kHz from 2.5 MHz, so no corner is a near tie. At the codes that the transistors' search visited, the model's centres lie within 0.7% at tt, 0.7% at ss_hot, 0.9% at ss_cold and 1.4% at ff_cold.
