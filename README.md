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

RESULTS_TABLE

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
