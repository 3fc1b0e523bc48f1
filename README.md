# Ossiq

Ossiq is a low-IF complex bandpass filter macro for the receiver of a 2.4 GHz IEEE 802.15.4 radio on SKY130. It passes a 3 MHz channel centred at +2.5 MHz from a quadrature mixer and rejects the image at -2.5 MHz. The filter is a third-order Butterworth lowpass prototype with a 1.5 MHz cutoff, shifted to +2.5 MHz by cross-coupling the I and Q paths, and built as active-RC: a first-order complex stage with a gain of 2 followed by a complex Tow-Thomas biquad. Six fully differential two-stage Miller opamps with NMOS inputs carry the signal. One 4-bit code switches every integrating capacitor and every Miller capacitor, so a single tuning step restores the poles and the opamps' excess phase together. An input short, an analog test mux to one pad and a serial test controller give a production tester access to the tuning code and to internal nodes.

```
                 ossiq_top
  +-----------------------------------------------------------------------+
  |  ossiq_core                                                           |
  |             +---------+      +----------------+     +-------------+   |
  | in_i  ---+--| stage1 I|--+-->| biquad int1 I  |---->| int2 I      |---+--> out_i
  |          |  +---------+  x   +----------------+  x  +-------------+   |
  | in_q  ---+--| stage1 Q|--+-->| biquad int1 Q  |---->| int2 Q      |---+--> out_q
  |   inshort   +---------+      +----------------+     +-------------+   |
  |             4 capbanks        caparray: 8 banks, one common-centroid  |
  |  bias (constant gm, start-up) -> opamps        atest mux -------------+--> atest
  +-----------------------------------------------------------------------+
  |  ossiq_ctrl: shift register, load latch, tuning loop -> code, short,  |
  |  sel; ossiq_replica: RC oscillator on the trial code -> rclk          |
  +-----------------------------------------------------------------------+
     rst_n sclk sdi sload refclk pd                         sdo
  (x: I/Q cross-coupling resistors)
```

## Results

The figures below come from `.ci/run` on a clean clone of commit a4c9b74 (2026-12-23), with the six opamps and the biquad's capacitor array drawn and extracted (capacitance only) and every other block, the tuning replica included, from its schematic (Views, below). The power-down switches and the larger controller add devices to every netlist, which moves each mismatch sample's draw, so the worst image rejection and offset samples differ from earlier runs. Image rejection, offset and the model's rows are the worst of their fixed-seed mismatch samples at each corner (ten, ten and four), and the operating-point rows count steps of gmin stepping, source stepping or transient operating point in the worst of ten samples. The corners are tt (1.8 V, 27 C), ss_hot (ss, 1.62 V, 85 C, resistors and capacitors high), ss_cold (ss, 1.62 V, -40 C, high) and ff_cold (ff, 1.98 V, -40 C, low). The margin rows sweep 1.62, 1.8 and 1.98 V and -40 and 85 C at each corner's process and passives, where ss_cold repeats ss_hot. Every row is taken at the tuned code, the code whose centre frequency lies closest to 2.5 MHz.

| Row | Limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| tuned code |  | 5 | 1 | 2 | 13 |
| image rejection, worst sample | at least 28 dB | 29.35 | 30.03 | 29.48 | 29.58 |
| gain at +2.5 MHz | 5 to 7 dB | 5.95 | 6.08 | 6.10 | 5.90 |
| lower edge error | at most 5% | 1.82 | 1.01 | 1.19 | 2.22 |
| upper edge error | at most 5% | 1.92 | 2.27 | 3.77 | 0.30 |
| output offset, inputs shorted, worst sample | at most 20 mV | 6.79 | 7.09 | 7.30 | 6.64 |
| noise, I input, 1 to 4 MHz | at most 120 µV |  | 110.1 |  |  |
| IM3, 700 mVpp output | at most -35 dBc |  | -57.4 | -54.1 |  |
| supply power | at most 10 mW | 9.36 |  |  |  |
| differential phase margin, worst opamp, codes 0, 15 and tuned, over supply and temperature | at least 45° | 54.8 | 57.6 |  | 50.2 |
| common-mode phase margin, same | at least 45° | 56.8 | 62.3 |  | 51.2 |
| bias reference loop margin, same sweep (own row) | at least 45° | 56.0 | 58.2 |  | 54.7 |
| start-up settling | at most 20 µs | 0.07 | 0.07 | 0.10 | 0.08 |
| whole macro in transient, code loaded serially, image rejection | at least 28 dB | 29.97 | 30.70 | 30.94 | 30.23 |
| model against transistors, image rejection, worst sample (model) | at most 2 dB | 0.11 | 0.11 | 0.12 | 0.13 |
| model's own image rejection, worst sample (model, own row) | at least 28 dB | 29.58 | 30.30 | 29.45 | 29.76 |
| operating-point fallback steps, code search, worst sample | 0 | 0 | 0 | 0 | 0 |
| the same, short on and taps selected | 0 | 0 | 0 | 0 | 0 |
| supply current in power-down (own row; ff, 85 C, 1.98 V: 0.200 µA) | at most 1 µA | 0.016 | 0.031 | 0.012 | 0.020 |
| wake-up after power-down (own row) | at most 20 µs | 0.40 | 1.20 | 1.20 | 0.40 |
| tuning loop's code less the closest-centre code (own row) | 0 | 0 | 0 | 0 by the 0.5% tie rule, but at the loop's code 1 the lower edge misses its limit (datasheet, Tuning) | 0 |
| tuning loop's time to its first code (own row) | at most 100 µs | 74.6 | 88.7 | 85.3 | 71.1 |

The stretch aim of 30 dB image rejection is missed in 17 of the 40 samples, by 0.65 dB at worst (tt), while the stretch margins of 50° are met (50.2° and 51.2°, both at ff_cold, -40 C, 1.62 V). How each row moved when the opamps were drawn is in `doc/layout.rst` (Opamp layout, Rows before and after). The controller's rows come from the same run: its self-checking bench around the filter model and the replica model finds no failure in 12137 checks, no output is unknown after reset in the RTL or the cell netlist, and the routed controller has no violation, with setup and hold slack of 3.36 and 0.27 ns at the slow Liberty corner and 3.78 and 0.12 ns at the fast one, 5% derate, sclk at 50 MHz and refclk at 16 MHz. The five planted circuit and logic faults of `signoff/ossiq.toml` (a dead bias start-up, one unit missing from a stage 1 cross-coupling string, entered twice because it must fail both irr and the model's own row model_irr, a shift register that resets to zero, and the tuning search's comparison inverted) are caught by startup, irr, model_irr and the controller's bench, so the verdict of `signoff/ossiq.toml` is `SIGNOFF PASS`.

At the crossings of the specification's ranges (`doc/crossings.rst`) every case tunes inside the code range and meets gain, edges and image rejection, and both margins and the bias reference's margin hold over the same supply and temperature sweep as the locked rows (`signoff/ossiq_crossings.toml`, worst differential margin 49.96° at ss, low RC, 85 C, 1.98 V, under the 50° stretch aim). Its verdict is `SIGNOFF OPEN`, because at that crossing the tuning loop takes code 13 where the closest centre is code 12. The drawn array (`doc/layout.rst`) has its own configuration, `signoff/ossiq_caparray.toml`, which passes DRC, LVS, the I/Q capacitance match (array_iq, at most 0.5%) and its own rows on the wiring loads (every bank's bottom plate and fixed group within 20% of the others in capacitance to vss, and the coupling from one integrator into another's summing nodes), and catches both planted layout faults. The drawn opamps have their own configuration, `signoff/ossiq_opamp.toml`, which passes DRC, LVS and the stage 1 amplifier's margin in its network (amp_pm, 46.6° worst at ff_cold, -40 C, 1.62 V on the extracted cell), and catches its planted layout fault. Every locked row was also run once on the schematic array before the opamps were drawn (`doc/schematic_array.rst`). `signoff/pending` lists what stays open beyond the locked rows: the bank switches' resistance in the cold, the noise aim of 105 µV, the plan's opamp DC gain, the MIM overlap that Magic's extraction counts, the stretch aims on the schematic array and at one crossing, the tuning loop's code at that crossing, the whole macro with the loop at transistor level, standby with refclk running, and the CPU time of the sign-off (197 CPU minutes for the whole of `.ci/run` on a4c9b74, against 150 for the sign-off). The model's code search (`make model-search`) now picks the transistors' code at every corner. The datasheet is `doc/datasheet.rst`.

## Views

Every row is judged on the views below. A drawn block is extracted as capacitance only, and the others are simulated from their hand-written schematics with junction areas and the estimated wire loads of `spice/ossiq_core.spice` and `spice/ossiq_top.spice`.

| Block | View in sign-off | Own configuration |
|---|---|---|
| ossiq_opamp (stage 1), ossiq_opamp_bq (biquad) | drawn (`layout/ossiq_opamp.tcl`), extracted, fingers merged (`make pex`) | `signoff/ossiq_opamp.toml` |
| ossiq_caparray | drawn (`layout/ossiq_caparray.tcl`), extracted | `signoff/ossiq_caparray.toml` |
| ossiq_cmfb, ossiq_zbias | schematic | |
| ossiq_bias, ossiq_capswitch, ossiq_capbank, ossiq_stage1, ossiq_biquad, ossiq_inshort, ossiq_atest | schematic | |
| ossiq_ctrl | synthesised cell netlist (`build/ossiq_ctrl.spice`) | |
| ossiq_replica (tuning replica, in ossiq_top beside the controller) | schematic | |

## Ports of ossiq_top

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V, shared by the filter and the controller |
| inip, inin, inqp, inqn | input | I and Q inputs, differential, common mode 1.0 V |
| outip, outin, outqp, outqn | output | I and Q outputs, common mode 1.0 V |
| vcm | input | 1.0 V common-mode reference, draws no DC current |
| atest | output | analog test pad |
| rst_n, sclk, sdi, sload | input | serial test port, rst_n asynchronous and active low |
| sdo | output | serial data out, the last stage of the shift register |
| pd | input | power-down from the sequencer, active high; the latch keeps the code |
| refclk | input | the radio's 16 MHz crystal clock for the tuning loop, stopped in power-down |

The serial word is 12 bits, shifted in MSB first on rising sclk and copied to the outputs while sload is high (sload is raised only while sclk is low). Bit 11 forces the word's bank code (reset 1, else the tuning loop's code drives the bank), bit 10 enables the loop's background checks and bit 9 requests a search (both reset 0), and the loop's status is read back on sdo as described in `doc/controller.rst`. Bits 8:5 are the bank code (reset 6), bit 4 the input short (reset 0) and bits 3:0 the test mux select (reset 0, off). Select values 1 to 4 tap the stage 1 outputs (I+, I-, Q+, Q-), 5 to 8 the biquad's first integrator, 9 to 12 the filter outputs, 13 vcm and 14 a mirror leg of the bias. 0 and 15 are off. The controller drives the bank code and its complement into ossiq_core, so the core itself has no logic of its own on the code lines.

## Set-up

The project needs the machine's ngspice, Yosys, Magic, Icarus Verilog, OpenROAD with OpenSTA and the OpenROAD flow scripts under `$FLOW_HOME`, KLayout, the sky130A PDK under `$PDK_ROOT`, Python 3 with NumPy and pytest, and `signoff`, the sign-off command installed on the machine. signoff judges every row of the specification over corners and mismatch. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failure is on the pending list in `signoff/pending`.

Build the controller netlist and the array, and run the main bench at the typical corner:

    make && signoff sim signoff/ossiq.toml response --corner tt

Run the tests and the whole sign-off:

    make test

`make test` runs four configurations: `signoff/ossiq.toml` (the locked rows, among them the model's agreement and the controller's bench, reset test and flow), `signoff/ossiq_caparray.toml` (the drawn array alone), `signoff/ossiq_opamp.toml` (the drawn opamps, with the stage 1 amplifier's margins in its network) and `signoff/ossiq_crossings.toml` (the whole filter at four crossings of the specification's ranges). `make unit` runs the measurement tests alone.

| Target | What it does |
|---|---|
| `make layout` | draws the biquad's capacitor array and the two opamp cells in Magic |
| `make pex` | extracts the opamp cells and merges their parallel fingers for simulation |
| `make plots` | writes the pictures of the drawn array and the stage 1 opamp |
| `make datasheet-plots` | simulates and draws the datasheet's curves (needs matplotlib, which it installs in a venv under build/) |
| `make crossings` | adds the block decks at the crossings |
| `make model-params`, `make model-sweep`, `make model-search` | the model's parameters at every corner, image rejection over all codes and 1,000 mismatch draws, and the tester's code search in the model |
| `make ctrl-bench`, `make ctrl-reset`, `make flow` | the controller's bench, reset test and flow outside sign-off |

The block-level decks `bias_ref`, `atest_select` and `atest_inshort` run through `benches/blocks.toml`, for example `signoff sim benches/blocks.toml atest_inshort --corner ss_cold`.

## Files

| Folder | Contents |
|---|---|
| spice/ | one hand-written subcircuit a block |
| layout/ | the Magic scripts that draw the biquad's capacitor array and the opamps |
| rtl/ | the test controller in SystemVerilog |
| model/ | the real-number model of the filter and its testbenches |
| tb/ | the controller's self-checking bench and reset test |
| flow/ | the controller's OpenROAD flow and its sign-off timing |
| benches/ | ngspice decks, one a bench of the specification, their shared includes and the datasheet's plot decks |
| tools/ | the controller's synthesis and netlist conversion, the system, model and tuning benches, the parameter fit, the capacitor array generator, the operating-point log count, report readers and plots |
| tests/ | tests of the measurements and tools, their cases and the planted faults |
| signoff/ | the sign-off configurations, the copies of the locked limits and the pending list |
| doc/ | datasheet, design review, design failures, run times, the model, the controller, the tuning replica, the power-down, the layouts and the crossings |
