offset: differential output offset with the inputs shorted

* klu loads and factors the core about 1.6 times faster than sparse, with the same figures
.option klu

.include ../spice/ossiq_core.spice
.include harness.inc

.control
.include tune.inc
.include cmcheck.inc

* inputs shorted
* reset rebuilds the circuit with the short's guesses for the new state, keeping the mismatch
* sample, and sets the sources back to the deck, so the tuned code is applied again
alterparam shorted=1
reset
.include apply_code.inc
op
let offset_i = abs(v(outip) - v(outin))
let offset_q = abs(v(outqp) - v(outqn))
let common_i = (v(outip) + v(outin)) / 2 - v(vcm)
if abs(common_i) > 0.1
  echo "offset: output common mode $&common_i V off, operating point not trusted, run void"
  quit 1
end
let vos_mv = offset_i * 1000
if offset_q > offset_i
  let vos_mv = offset_q * 1000
end
set vos_direct = "$&vos_mv"
let offset_i_mv = offset_i * 1000
let offset_q_mv = offset_q * 1000
echo "offset: I $&offset_i_mv mV, Q $&offset_q_mv mV"
destroy all

* the same offsets read through the test mux taps 9 to 12
* reset again for each tap, so that the mux guesses follow the select
foreach tap 9 10 11 12
  alterparam select=$tap
  reset
  .include apply_code.inc
  let level0 = ($tap - 2 * floor($tap / 2)) * $tune_vdd
  let level1 = (floor($tap / 2) - 2 * floor($tap / 4)) * $tune_vdd
  let level2 = (floor($tap / 4) - 2 * floor($tap / 8)) * $tune_vdd
  let level3 = floor($tap / 8) * $tune_vdd
  alter vsel0 dc = $&level0
  alter vsel1 dc = $&level1
  alter vsel2 dc = $&level2
  alter vsel3 dc = $&level3
  op
  let tap_now = v(atest)
  set tap_$tap = "$&tap_now"
  destroy all
end
let tap_i_mv = abs($tap_9 - $tap_10) * 1000
let tap_q_mv = abs($tap_11 - $tap_12) * 1000
echo "vos_tap_i_mv = $&tap_i_mv"
echo "vos_tap_q_mv = $&tap_q_mv"
echo "vos_mv = $vos_direct"
.endc
.end
