* tuned code search
* every code is swept in .ac under quadrature drive; the centre is the mean of the
* edges 3 dB below the passband maximum, and the code closest to 2.5 MHz wins, the
* lower one on a tie. Plots are destroyed after each code so that a failed measure
* leaves no old value behind.
op
let vsupply = v(vdd)
set tune_vdd = "$&vsupply"
set tune_code = -1
set tune_err = 1e99
foreach bit3 0 1
foreach bit2 0 1
foreach bit1 0 1
foreach bit0 0 1
  let level0 = $bit0 * $tune_vdd
  let level1 = $bit1 * $tune_vdd
  let level2 = $bit2 * $tune_vdd
  let level3 = $bit3 * $tune_vdd
  alter vc0 dc = $&level0
  alter vc1 dc = $&level1
  alter vc2 dc = $&level2
  alter vc3 dc = $&level3
  let levelb0 = $tune_vdd - level0
  let levelb1 = $tune_vdd - level1
  let levelb2 = $tune_vdd - level2
  let levelb3 = $tune_vdd - level3
  alter vcb0 dc = $&levelb0
  alter vcb1 dc = $&levelb1
  alter vcb2 dc = $&levelb2
  alter vcb3 dc = $&levelb3
  ac dec 40 0.2meg 12meg
  let gain = mag(v(outip) - v(outin))
  let tune_low = -1
  let tune_high = -1
  meas ac tune_peak max gain from=0.5meg to=6meg
  let tune_level = tune_peak / sqrt(2)
  meas ac tune_low when gain=$&tune_level rise=1
  meas ac tune_high when gain=$&tune_level fall=last
  if tune_low < 0 | tune_high < 0
    echo "tune: no edge found, run void"
    quit 1
  end
  let tune_centre = (tune_low + tune_high) / 2
  let tune_miss = abs(tune_centre - 2.5e6)
  let tune_code_now = 8 * $bit3 + 4 * $bit2 + 2 * $bit1 + $bit0
  echo "tune: code $&tune_code_now centre $&tune_centre"
  let tune_best = $tune_err
  if tune_miss < tune_best
    set tune_err = "$&tune_miss"
    set tune_code = "$&tune_code_now"
    set tune_bits = ( $bit3 $bit2 $bit1 $bit0 )
  end
  destroy all
end
end
end
end

* apply the tuned code
let level0 = $tune_bits[4] * $tune_vdd
let level1 = $tune_bits[3] * $tune_vdd
let level2 = $tune_bits[2] * $tune_vdd
let level3 = $tune_bits[1] * $tune_vdd
alter vc0 dc = $&level0
alter vc1 dc = $&level1
alter vc2 dc = $&level2
alter vc3 dc = $&level3
let levelb0 = $tune_vdd - level0
let levelb1 = $tune_vdd - level1
let levelb2 = $tune_vdd - level2
let levelb3 = $tune_vdd - level3
alter vcb0 dc = $&levelb0
alter vcb1 dc = $&levelb1
alter vcb2 dc = $&levelb2
alter vcb3 dc = $&levelb3
echo "code = $tune_code"
