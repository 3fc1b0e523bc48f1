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
  |  ossiq_ctrl: shift register, load latch -> code[3:0], short, sel[3:0] |
  +-----------------------------------------------------------------------+
     rst_n sclk sdi sload                                   sdo
  (x: I/Q cross-coupling resistors)
```

## Results

The figures below come from the sign-off run of `.ci/run` on a clean clone of commit c158c05 (2026-12-22), with the biquad's capacitor array drawn and extracted (capacitance only) and every other block from its schematic. Image rejection and offset are the worst of ten fixed-seed mismatch samples at each corner, and the operating-point rows count steps of gmin stepping, source stepping or transient operating point in the worst of ten samples. The corners are tt (1.8 V, 27 C), ss_hot (ss, 1.62 V, 85 C, resistors and capacitors high), ss_cold (ss, 1.62 V, -40 C, high) and ff_cold (ff, 1.98 V, -40 C, low).

| Row | Limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| tuned code | | 6 | 1 | 2 | 13 |
| image rejection, worst sample | at least 28 dB | 31.16 | 31.28 | 31.36 | 30.86 |
| gain at +2.5 MHz | 5 to 7 dB | 5.73 | 5.84 | 5.75 | 5.66 |
| lower edge error | at most 5% | 0.71 | 3.02 | 0.66 | 1.78 |
| upper edge error | at most 5% | 2.99 | 3.24 | 4.10 | 1.63 |
| output offset, inputs shorted, worst sample | at most 20 mV | 6.26 | 6.46 | 6.62 | 6.16 |
| noise, I input, 1 to 4 MHz | at most 120 µV |  | 119.3 |  |  |
| IM3, 700 mVpp output | at most -35 dBc |  | -59.3 | -55.9 |  |
| supply power | at most 10 mW | 9.36 |  |  |  |
| differential phase margin, worst opamp, codes 0, 15 and tuned | at least 45° | 56.0 | 47.6 | 57.0 | 48.1 |
| common-mode phase margin, same | at least 45° | 55.3 | 50.8 | 59.0 | 46.2 |
| start-up settling | at most 20 µs | 0.05 | 0.06 | 0.06 | 0.05 |
| whole macro in transient, code loaded serially, image rejection | at least 28 dB | 31.67 | 31.84 | 31.90 | 31.37 |
| operating-point fallback steps, code search, worst sample | 0 | 0 | 0 | 0 | 18 |
| the same, short on and taps selected | 0 | 0 | 0 | 2 | 14 |

At the crossings of the specification's ranges (`doc/crossings.rst`) every case tunes inside the code range, and gain, edges and image rejection hold. With fast transistors, high resistors and capacitors, 85 C and 1.98 V the code falls to 1 and the phase margins to 26.8° and 24.3° at code 0, which is open. One mismatch sample at ff_cold, and the last tap state of the offset bench at ss_cold, still need gmin or source stepping. The model, the controller's bench, reset test and flow, and the datasheet are not built yet. Everything open is listed in `signoff/pending` with its reason, so the verdict is `SIGNOFF OPEN`.

The drawn array (`doc/layout.rst`) has its own configuration, `signoff/ossiq_caparray.toml`, which passes DRC, LVS and the I/Q capacitance match (array_iq, at most 0.5%) and catches its planted layout fault.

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

The serial word is 9 bits, shifted in MSB first on rising sclk and copied to the outputs while sload is high (sload is raised only while sclk is low). Bits 8:5 are the bank code (reset 6), bit 4 the input short (reset 0) and bits 3:0 the test mux select (reset 0, off). Select values 1 to 4 tap the stage 1 outputs (I+, I-, Q+, Q-), 5 to 8 the biquad's first integrator, 9 to 12 the filter outputs, 13 vcm and 14 a mirror leg of the bias. 0 and 15 are off. The controller drives the bank code and its complement into ossiq_core, so the core itself has no logic of its own on the code lines.

## Set-up

The project needs the machine's ngspice, Yosys, Magic, Icarus Verilog, OpenROAD with OpenSTA and the OpenROAD flow scripts under `$FLOW_HOME`, KLayout, the sky130A PDK under `$PDK_ROOT`, Python 3 with NumPy and pytest, and `signoff`, the sign-off command installed on the machine. signoff judges every row of the specification over corners and mismatch. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failure is on the pending list in `signoff/pending`.

Build the controller netlist and the array, and run the main bench at the typical corner:

    make && signoff sim signoff/ossiq.toml response --corner tt

Run the tests and the whole sign-off:

    make test

`make test` runs three configurations: `signoff/ossiq.toml` (the locked rows, among them the model's agreement and the controller's bench, reset test and flow), `signoff/ossiq_caparray.toml` (the drawn array alone) and `signoff/ossiq_crossings.toml` (the whole filter at four crossings of the specification's ranges). `make unit` runs the measurement tests alone.

| Target | What it does |
|---|---|
| `make layout` | draws the biquad's capacitor array in Magic |
| `make plots` | writes the picture of the drawn array |
| `make datasheet-plots` | simulates and draws the datasheet's curves (needs matplotlib, which it installs in a venv under build/) |
| `make crossings` | adds the block decks at the crossings |
| `make model-params`, `make model-sweep`, `make model-search` | the model's parameters at every corner, image rejection over all codes and 1,000 mismatch draws, and the tester's code search in the model |
| `make ctrl-bench`, `make ctrl-reset`, `make flow` | the controller's bench, reset test and flow outside sign-off |

The block-level decks `bias_ref`, `atest_select` and `atest_inshort` run through `benches/blocks.toml`, for example `signoff sim benches/blocks.toml atest_inshort --corner ss_cold`.

## Files

| Folder | Contents |
|---|---|
| spice/ | one hand-written subcircuit a block |
| layout/ | the Magic script that draws the biquad's capacitor array |
| rtl/ | the test controller in SystemVerilog |
| model/ | the real-number model of the filter and its testbenches |
| tb/ | the controller's self-checking bench and reset test |
| flow/ | the controller's OpenROAD flow and its sign-off timing |
| benches/ | ngspice decks, one a bench of the specification, their shared includes and the datasheet's plot decks |
| tools/ | the controller's synthesis and netlist conversion, the system and model benches, the parameter fit, the capacitor array generator, the operating-point log count, report readers and plots |
| tests/ | tests of the measurements and tools, their cases and the planted faults |
| signoff/ | the sign-off configurations, the copies of the locked limits and the pending list |
| doc/ | datasheet, design review, design failures, run times, the model, the controller, the array layout and the crossings |
