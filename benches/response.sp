response: quadrature response at the tuned code

* klu loads and factors the core about 1.6 times faster than sparse, with the same figures
.option klu

.include ../spice/ossiq_core.spice
.include harness.inc

.control
.include tune.inc
.include cmcheck.inc

* passband at the tuned code
ac dec 100 0.3meg 10meg
let gain_i = mag(v(outip) - v(outin))
let gain_q = mag(v(outqp) - v(outqn))
let edge_low_i = -1
let edge_high_i = -1
let edge_low_q = -1
let edge_high_q = -1
meas ac peak_i max gain_i from=0.5meg to=6meg
meas ac peak_q max gain_q from=0.5meg to=6meg
let level_i = peak_i / sqrt(2)
let level_q = peak_q / sqrt(2)
meas ac edge_low_i when gain_i=$&level_i rise=1
meas ac edge_high_i when gain_i=$&level_i fall=last
meas ac edge_low_q when gain_q=$&level_q rise=1
meas ac edge_high_q when gain_q=$&level_q fall=last
if edge_low_i < 0 | edge_high_i < 0 | edge_low_q < 0 | edge_high_q < 0
  echo "response: no edge found, run void"
  quit 1
end
let error_low_i = abs(edge_low_i / 1e6 - 1) * 100
let error_low_q = abs(edge_low_q / 1e6 - 1) * 100
let error_high_i = abs(edge_high_i / 4e6 - 1) * 100
let error_high_q = abs(edge_high_q / 4e6 - 1) * 100
let edge_low_err_pct = error_low_i
if error_low_q > error_low_i
  let edge_low_err_pct = error_low_q
end
let edge_high_err_pct = error_high_i
if error_high_q > error_high_i
  let edge_high_err_pct = error_high_q
end
echo "edges: I $&edge_low_i $&edge_high_i Q $&edge_low_q $&edge_high_q"
set edge_low_err = "$&edge_low_err_pct"
set edge_high_err = "$&edge_high_err_pct"
destroy all

* wanted and image tones
ac lin 1 2.5meg 2.5meg
let wanted_i = mag(v(outip) - v(outin))
let wanted_q = mag(v(outqp) - v(outqn))
set wanted_i = "$&wanted_i"
set wanted_q = "$&wanted_q"
alter vqp acphase = 90
alter vqn acphase = -90
ac lin 1 2.5meg 2.5meg
let image_i = mag(v(outip) - v(outin))
let image_q = mag(v(outqp) - v(outqn))
let gain_db_i = db($wanted_i)
let gain_db_q = db($wanted_q)
let gain_db = gain_db_i
if abs(gain_db_q - 6) > abs(gain_db_i - 6)
  let gain_db = gain_db_q
end
let irr_i = db($wanted_i / image_i)
let irr_q = db($wanted_q / image_q)
let irr_db = irr_i
if irr_q < irr_i
  let irr_db = irr_q
end
echo "paths: gain I $&gain_db_i Q $&gain_db_q dB, image rejection I $&irr_i Q $&irr_q dB"
echo "irr_db = $&irr_db"
echo "gain_db = $&gain_db"
echo "edge_low_err_pct = $edge_low_err"
echo "edge_high_err_pct = $edge_high_err"
.endc
.end
