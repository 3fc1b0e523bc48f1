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

Every figure below comes from the schematic (kit transistors, resistors and MIM capacitors with estimated wire loads, the capacitor array not yet drawn) in the last sign-off run of `.ci/run` on 2026-12-22. Image rejection and offset are the worst of ten fixed-seed mismatch samples at each corner. The corners are tt (1.8 V, 27 C), ss_hot (ss, 1.62 V, 85 C, resistors and capacitors high), ss_cold (ss, 1.62 V, -40 C, high) and ff_cold (ff, 1.98 V, -40 C, low).

| Row | Limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| tuned code | | 5 | 0 | 1 | 13 |
| image rejection, worst sample | at least 28 dB | 30.84 | 31.06 | 31.02 | 30.87 |
| gain at +2.5 MHz | 5 to 7 dB | 5.81 | 5.90 | 5.86 | 5.75 |
| lower edge error | at most 5% | 1.84 | 3.35 | 2.76 | 0.39 |
| upper edge error | at most 5% | 0.61 | 0.02 | 0.91 | 0.84 |
| output offset, inputs shorted, worst sample | at most 20 mV | 3.81 | 3.94 | 4.07 | 3.75 |
| noise, I input, 1 to 4 MHz | at most 120 µV | | 116.7 | | |
| IM3, 700 mVpp output | at most -35 dBc | | -59.9 | -56.2 | |
| supply power | at most 10 mW | 8.95 | | | |
| differential phase margin, worst opamp, codes 0, 15 and tuned | at least 45° | 60.3 | 51.7 | 56.8 | 48.3 |
| common-mode phase margin, same | at least 45° | 53.9 | 64.8 | 55.4 | 41.1 (missed) |
| start-up settling | at most 20 µs | 0.05 | 0.06 | 0.09 | 0.05 |
| whole macro in transient, code loaded serially, image rejection | at least 28 dB | 31.39 | 31.58 | void | 31.51 |

The common-mode margin at ff_cold is 41.1° at code 0 on the last two amplifiers, so the row pm_cm is open. At ss_cold the system run is void, so the row function is open too. The filter works there, but the input short gives only 5 dB against its 20 dB and the test mux path is 238 kΩ against 100 kΩ, because the transmission gates at the 1.0 V common mode barely conduct at 1.62 V and -40 C. The model, the controller's bench, reset test and flow, and the drawn array are not built yet. Everything open is listed in `signoff/pending` with its reason, so the verdict is `SIGNOFF OPEN`.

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

The project needs the machine's ngspice, Yosys, the sky130A PDK under `$PDK_ROOT`, Python 3 with NumPy and pytest, and `signoff`, the sign-off command installed on the machine. signoff judges every row of the specification over corners and mismatch. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failure is on the pending list in `signoff/pending`.

Build the controller netlist and run the main bench at the typical corner:

    make && signoff sim signoff/ossiq.toml response --corner tt

Run the tests and the whole sign-off:

    make test

`make unit` runs the measurement tests alone. The block-level decks `bias_ref`, `atest_select` and `atest_inshort` run through `benches/blocks.toml` in the same way, for example `signoff sim benches/blocks.toml atest_inshort --corner ss_cold`.

## Files

| Folder | Contents |
|---|---|
| spice/ | one hand-written subcircuit a block |
| rtl/ | the test controller in SystemVerilog |
| benches/ | ngspice decks, one a bench of the specification, and their shared includes |
| tools/ | the controller's synthesis and netlist conversion, the system bench, the capacitor array generator |
| tests/ | tests of the measurements and tools, their cases and the planted faults |
| signoff/ | the sign-off configuration, the copy of the locked limits and the pending list |
| doc/ | design review, design failures and run times |
