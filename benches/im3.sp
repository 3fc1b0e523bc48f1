im3: third-order intermodulation for quadrature tones at 2.4 and 2.6 MHz

* klu loads and factors the core about 1.6 times faster than sparse, with the same figures
.option klu

.include ../spice/ossiq_core.spice
.include harness.inc

.control
.include tune.inc
.include cmcheck.inc

* input level for 350 mVpp differential a tone at the output
ac lin 3 2.4meg 2.6meg
let gain_low = mag(v(outip)[0] - v(outin)[0])
let gain_high = mag(v(outip)[2] - v(outin)[2])
let pin_low = 0.175 / gain_low / 2
let pin_high = 0.175 / gain_high / 2
set pin_low = "$&pin_low"
set pin_high = "$&pin_high"
destroy all
alter @vip[sin] = [ 1.0 $pin_low 2.4meg 0 0 90 ]
alter @vin[sin] = [ 1.0 $pin_low 2.4meg 0 0 -90 ]
alter @vqp[sin] = [ 1.0 $pin_low 2.4meg 0 0 0 ]
alter @vqn[sin] = [ 1.0 $pin_low 2.4meg 0 0 180 ]
alter @vip2[sin] = [ 0 $pin_high 2.6meg 0 0 90 ]
alter @vin2[sin] = [ 0 $pin_high 2.6meg 0 0 -90 ]
alter @vqp2[sin] = [ 0 $pin_high 2.6meg 0 0 0 ]
alter @vqn2[sin] = [ 0 $pin_high 2.6meg 0 0 180 ]

* settle 4 us, then one whole 5 us period of 200 kHz
* the slowest pole pair decays in about 0.21 us, and a 10 us settle gave the same im3 within 0.01 dB at ss_cold
tran 2n 9u 4u 2n
linearize v(outip) v(outin) v(outqp) v(outqn)
.include spectrum.inc
echo "im3_dbc = $&im3_dbc"
.endc
.end
